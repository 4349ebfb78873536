"""The ISF's slow-mode fit: none, one or two modes, the decision between them and its limits."""

import math

import numpy as np
import pytest

from milcos.noise import isf

F0 = 25e6
IMMEDIATE = np.linspace(-2e-7, 3e-7, 8)
FAST_PART = 5e-7 * np.linspace(1, 0.5, 8)
SLOW_PART = 3e-7 * np.linspace(0.3, 1.2, 8)


def record(tail, parts, taus, immediate=IMMEDIATE, noise=0.0):
    """Eight pulses 0.5 us apart from 10 us, each with a part that builds up with each tau, and the
    record running tail past the last pulse."""
    times = 10e-6 + 0.5e-6 * np.arange(1, 9)
    stop = times[-1] + tail
    edges = isf.window_grid(10e-6, stop, 1 / F0)
    middles = (edges[1:] + edges[:-1]) / 2
    steps = np.zeros_like(middles)
    for index, time in enumerate(times):
        since = np.clip(middles - time, 0, None)
        built = sum(part[index] * (1 - np.exp(-since / tau)) for part, tau in zip(parts, taus))
        steps += (middles > time) * (immediate[index] + built)
    if noise:
        steps += noise * np.random.default_rng(11).standard_normal(len(steps))
    return times, stop, edges, middles, steps


def search(times, stop, edges, middles, steps, grid=isf.TAU_GRID):
    return isf.mode_search(middles, steps, times, isf.kept_windows(edges, times), stop, grid)


def finals(times, edges, middles, steps, taus):
    """Each pulse's persistent step, with the modes given removed."""
    solution, _ = isf.least_squares(isf.step_columns(middles, times, *taus), steps, isf.kept_windows(edges, times))
    return solution.reshape(len(times), -1).sum(axis=1)


# records with two modes

@pytest.mark.parametrize("slow", [4.0e-6, 4.5e-6])
def test_two_modes_read_the_step_that_one_mode_misreads(slow):
    times, stop, edges, middles, steps = made = record(14e-6, [FAST_PART, SLOW_PART], [1e-6, slow])
    truth = IMMEDIATE + FAST_PART + SLOW_PART
    found = search(*made)
    one = isf.TAU_GRID[int(np.argmin(found.single))]
    assert np.max(np.abs(finals(times, edges, middles, steps, (one,)) - truth)) > 0.5 * np.max(np.abs(truth))

    (taus,) = isf.slow_modes([found])
    assert taus[0] == pytest.approx(1e-6, rel=0.04) and taus[1] == pytest.approx(slow, rel=0.04)
    assert np.allclose(finals(times, edges, middles, steps, taus), truth, atol=0.01 * np.max(np.abs(truth)))


def test_modes_of_opposite_sign_take_two_where_one_alone_would_find_none():
    times, stop, edges, middles, steps = made = record(14e-6, [FAST_PART, -0.5 * SLOW_PART], [1e-6, 4.5e-6])
    truth = IMMEDIATE + FAST_PART - 0.5 * SLOW_PART
    found = search(*made)
    assert not np.min(found.single) < isf.SLOW_MODE_GAIN ** 2 * found.plain
    (taus,) = isf.slow_modes([found])
    assert len(taus) == 2 and taus[1] == pytest.approx(4.5e-6, rel=0.04)
    assert np.allclose(finals(times, edges, middles, steps, taus), truth, atol=0.02 * np.max(np.abs(truth)))


def test_two_modes_survive_a_little_noise():
    made = record(14e-6, [FAST_PART, SLOW_PART], [1e-6, 4.5e-6], noise=1e-10)
    (taus,) = isf.slow_modes([search(*made)])
    assert len(taus) == 2 and taus[1] == pytest.approx(4.5e-6, rel=0.04)


# records with one mode

@pytest.mark.parametrize("tau, noise", [(2.5e-6, 0.0), (2.5e-6, 1e-10), (2.0e-6, 0.0), (2.0e-6, 1e-10),
                                        (3.1e-6, 1e-10)])
def test_a_single_mode_gets_no_second_one(tau, noise):
    made = record(10e-6, [np.full(8, 5e-7)], [tau], noise=noise)
    (taus,) = isf.slow_modes([search(*made)])
    assert len(taus) == 1 and taus[0] == pytest.approx(tau, rel=0.04)


def test_a_misscaled_drift_is_not_taken_for_a_second_mode():
    """Steps of one mode plus a fifth more AM to PM drift than was taken out: a slow pair at the grid's end
    fits them, but the rescaled drift fits them better, so one mode is kept."""
    times, stop, edges, middles, steps = record(14e-6, [np.full(8, 5e-7)], [2.5e-6])
    swing = np.zeros_like(middles)
    for size, time in zip(3e-6 * np.linspace(1, 0.2, 8), times):
        swing += (middles > time) * size * np.exp(-np.clip(middles - time, 0, None) / 180e-6)
    drift = -5000 * np.cumsum(swing) / F0
    keep = isf.kept_windows(edges, times)
    with pytest.raises(isf.IsfError, match="end of the searched range"):
        isf.slow_modes([isf.mode_search(middles, steps + 0.2 * drift, times, keep, stop)])
    (taus,) = isf.slow_modes([isf.mode_search(middles, steps + 0.2 * drift, times, keep, stop, drift=drift)])
    assert len(taus) == 1


def test_noisy_plain_steps_get_no_mode():
    made = record(3e-6, [], [], noise=1e-10)
    assert isf.slow_modes([search(*made)]) == [()]


# the decision's limits, on searches made by hand

GRID = (0.5e-6, 1e-6, 1.49e-6, 1.51e-6, 3e-6, 4.5e-6, 9e-6)


def handmade(best_single=1, pair=(1, 4), single=1e-4, paired=1e-6, plain=1.0, steps=1.0, tail=100e-6,
             others=None, drifted=None):
    """A search on GRID whose least one-mode residual lies at best_single and whose least pair is pair."""
    single_table = np.full(len(GRID), 10 * single)
    single_table[best_single] = single
    table = np.full((len(GRID), len(GRID)), np.inf)
    for fast in range(len(GRID)):
        for slow in range(fast + 1, len(GRID)):
            table[fast, slow] = single if others is None else others
    table[pair] = paired
    return isf.ModeSearch(steps, plain, single_table, table, 100, tail, single if drifted is None else drifted)


def test_second_mode_gain_just_under_and_just_over():
    assert isf.SLOW_MODE_GAIN == 0.5
    assert isf.slow_modes([handmade(paired=0.499 ** 2 * 1e-4)], GRID) == [(1e-6, 3e-6)]
    assert isf.slow_modes([handmade(paired=0.501 ** 2 * 1e-4)], GRID) == [(1e-6,)]


def test_first_mode_gain_just_under_and_just_over():
    assert isf.slow_modes([handmade(single=0.499 ** 2, paired=1.0)], GRID) == [(1e-6,)]
    assert isf.slow_modes([handmade(single=0.501 ** 2, paired=1.0)], GRID) == [()]


def test_pair_against_the_rescaled_drift_just_under_and_just_over():
    assert isf.slow_modes([handmade(paired=0.99e-6, drifted=1e-6)], GRID) == [(1e-6, 3e-6)]
    assert isf.slow_modes([handmade(paired=1.01e-6, drifted=1e-6)], GRID) == [(1e-6,)]


def test_pair_separation_just_under_and_just_over():
    assert 1.49 < isf.MODE_SEPARATION < 1.51
    assert isf.slow_modes([handmade(pair=(1, 2))], GRID) == [(1e-6,)]
    assert isf.slow_modes([handmade(pair=(1, 3))], GRID) == [(1e-6, 1.51e-6)]


@pytest.mark.parametrize("pair", [(0, 4), (4, 6), (0, 6)])
def test_a_pair_at_the_end_of_the_grid_fails(pair):
    with pytest.raises(isf.IsfError, match="end of the searched range"):
        isf.slow_modes([handmade(pair=pair)], GRID)


def test_a_pair_one_step_inside_the_grid_passes():
    assert isf.slow_modes([handmade(pair=(1, 5))], GRID) == [(1e-6, 4.5e-6)]


def test_the_tail_is_held_to_the_slower_mode_just_under_and_just_over():
    assert isf.slow_modes([handmade(pair=(1, 5), tail=13.51e-6)], GRID) == [(1e-6, 4.5e-6)]
    with pytest.raises(isf.IsfError, match="too short"):
        isf.slow_modes([handmade(pair=(1, 5), tail=13.49e-6)], GRID)


def test_rounding_just_under_and_just_over():
    floor = isf.ROUNDING ** 2
    assert isf.slow_modes([handmade(plain=0.99 * floor, single=1e-30, paired=0.0)], GRID) == [()]
    assert isf.slow_modes([handmade(plain=1.01 * floor, single=1e-30, paired=0.0)], GRID) == [(1e-6,)]
    assert isf.slow_modes([handmade(single=0.99 * floor, paired=0.0)], GRID) == [(1e-6,)]
    assert isf.slow_modes([handmade(single=1.01 * floor, paired=0.0)], GRID) == [(1e-6, 3e-6)]


# picks in either order

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_records_share_the_pair_that_fits_them_together(order):
    needing = handmade(pair=(1, 5), paired=1e-6)
    neutral = handmade(pair=(2, 4), paired=0.29e-4, others=0.3e-4)
    searches = [(needing, neutral)[index] for index in order]
    assert isf.slow_modes(searches, GRID) == [(1e-6, 4.5e-6)] * 2


@pytest.mark.parametrize("lower", [(1, 4), (2, 5)])
def test_the_least_pair_is_taken_wherever_it_lies(lower):
    made = handmade(pair=(1, 4), paired=2e-6)
    made.paired[(2, 5)] = 2e-6
    made.paired[lower] = 1e-6
    expected = tuple(GRID[index] for index in lower)
    assert isf.slow_modes([made], GRID) == [expected]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_record_keeps_its_own_single_mode(order):
    searches = [handmade(best_single=1, paired=1.0), handmade(best_single=4, paired=1.0)]
    searches = [searches[index] for index in order]
    assert isf.slow_modes(searches, GRID) == [(GRID[1 if index == 0 else 4],) for index in order]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_short_record_fails_whichever_comes_first(order):
    searches = [handmade(pair=(1, 5)), handmade(pair=(1, 5), tail=10e-6)]
    with pytest.raises(isf.IsfError, match="too short"):
        isf.slow_modes([searches[index] for index in order], GRID)


def test_node_response_orders_its_modes_faster_first():
    response = two_mode_response()
    assert response.taus == (1e-6, 4.5e-6)
    assert response.tau_b == 4.5e-6 and response.tau_second == 1e-6


# missing or garbled input

@pytest.mark.parametrize("bad", ["nan", "length", "keep", "no_pulses", "drift_nan", "drift_length"])
def test_garbled_steps_fail(bad):
    times, stop, edges, middles, steps = record(10e-6, [np.full(8, 5e-7)], [2.5e-6])
    keep = isf.kept_windows(edges, times)
    drift = np.zeros_like(steps)
    if bad == "drift_nan":
        drift[keep.nonzero()[0][0]] = np.nan
    elif bad == "drift_length":
        drift = drift[:-1]
    elif bad == "nan":
        steps[keep.nonzero()[0][-1]] = np.nan
    elif bad == "length":
        steps = steps[:-1]
    elif bad == "keep":
        keep = keep[:-1]
    else:
        times = times[:0]
    with pytest.raises(isf.IsfError):
        isf.mode_search(middles, steps, times, keep, stop, drift=drift)


def test_no_search_or_a_garbled_one_fails():
    with pytest.raises(isf.IsfError):
        isf.slow_modes([], GRID)
    broken = handmade()
    broken.single[3] = np.nan
    broken = isf.ModeSearch(broken.steps, float("nan"), broken.single, broken.paired, 100, 100e-6, 1e-4)
    with pytest.raises(isf.IsfError, match="not finite"):
        isf.slow_modes([broken], GRID)


def test_windows_just_too_few_and_just_enough_for_the_unknowns():
    times, stop, edges, middles, steps = record(10e-6, [np.full(8, 5e-7)], [2.5e-6])
    columns = isf.step_columns(middles, times, 1e-6, 3e-6)
    keep = np.zeros(len(middles), dtype=bool)
    keep[-columns.shape[1]:] = True
    with pytest.raises(isf.IsfError, match="not determined"):
        isf.least_squares(columns, steps, keep)
    keep[-columns.shape[1] - 1] = True
    isf.least_squares(columns, steps, keep)


# the response with two modes

def two_mode_response():
    times, stop, edges, middles, steps = record(14e-6, [FAST_PART, SLOW_PART], [1e-6, 4.5e-6])
    zeros = np.zeros_like(middles)
    made = isf.NodeRecord("xin", edges, middles, times, isf.kept_windows(edges, times), steps, zeros, zeros, zeros,
                          np.linspace(0, 2 * math.pi, 8, endpoint=False), stop, 1 / F0, isf.CHARGE, 0.5)
    return isf.node_response(made, (1e-6, 4.5e-6), (0.0, 0.0), 180e-6)


def test_the_persistent_step_holds_both_modes_and_low_passes_each():
    response = two_mode_response()
    truth = (IMMEDIATE + FAST_PART + SLOW_PART) / isf.CHARGE
    assert np.allclose(np.real(response.persistent(0.0, 180e-6)), truth, rtol=1e-6, atol=1e-6 * np.max(truth))
    assert np.allclose(response.second * isf.CHARGE, FAST_PART, rtol=1e-6)
    assert np.allclose(response.bias * isf.CHARGE, SLOW_PART, rtol=1e-6)
    omega = 2 * math.pi * 1e6
    expected = (IMMEDIATE + FAST_PART / (1 + 1j * omega * 1e-6) + SLOW_PART / (1 + 1j * omega * 4.5e-6)) / isf.CHARGE
    assert np.allclose(response.persistent(omega, 180e-6), expected, rtol=1e-6, atol=1e-6 * np.max(truth))


def test_two_modes_survive_saving(tmp_path):
    response = two_mode_response()
    measured = isf.Isf(F0, 180e-6, 0.0, {"xin": response, "xout": response}, 0.0, 0.0)
    loaded = isf.load(isf.save(measured, tmp_path / "isf.npz", 1000.0))
    for node in isf.NODES:
        assert loaded.responses[node].taus == response.taus
        assert np.allclose(loaded.responses[node].persistent(1e6, 180e-6), response.persistent(1e6, 180e-6))


def test_a_saved_isf_without_its_second_mode_fails(tmp_path):
    response = two_mode_response()
    measured = isf.Isf(F0, 180e-6, 0.0, {"xin": response, "xout": response}, 0.0, 0.0)
    path = isf.save(measured, tmp_path / "isf.npz", 1000.0)
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files if name != "xout_tau_second"}
    np.savez(tmp_path / "old.npz", **arrays)
    with pytest.raises(isf.IsfError, match="no saved ISF"):
        isf.load(tmp_path / "old.npz")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sessions_that_differ_in_their_modes_fail_to_merge(order):
    two = two_mode_response()
    one = isf.NodeResponse("xin", two.theta, two.immediate, two.bias, two.ampm, two.fast, two.relative_bias,
                           two.relative_ampm, 3e-6, two.residual, two.amplitude)
    items = [(two, one)[index] for index in order]
    with pytest.raises(isf.IsfError, match="number of slow modes"):
        isf.merge(items)


def test_the_dc_check_counts_both_modes():
    from milcos.noise import isfcheck, phasenoise

    response = two_mode_response()
    middles = 10e-6 + np.linspace(0, 8e-6, 201)
    since = middles - 10e-6

    def mean(values):
        return float(np.mean(phasenoise.on_grid(response.theta, values)))

    expected = np.mean(1e-9 * (mean(response.immediate) + mean(response.second) * (1 - np.exp(-since / 1e-6))
                               + mean(response.bias) * (1 - np.exp(-since / 4.5e-6))))
    assert isfcheck.predicted_shift(response, 180e-6, 1e-9, middles, 10e-6) == pytest.approx(expected, rel=1e-12)

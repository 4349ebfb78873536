import pytest

from milcos.layout import route
from milcos.layout.magic import Script, um


def boxes(script, layer):
    return [tuple(int(value) for value in previous.split()[1:])
            for previous, line in zip(script.lines, script.lines[1:]) if line == f"paint {layer}"]


def test_box_takes_its_corners_in_either_order():
    script = Script("test")
    script.paint("metal1", 1.0, 2.0, 3.0, 4.0)
    script.paint("metal1", 3.0, 4.0, 1.0, 2.0)
    script.paint("metal1", 3.0, 2.0, 1.0, 4.0)
    assert boxes(script, "metal1") == [(200, 400, 600, 800)] * 3


@pytest.mark.parametrize("ends", [(1.0, 5.0), (5.0, 1.0)])
def test_wires_run_between_their_ends_in_either_order(ends):
    script = Script("test")
    route.horizontal(script, "metal2", *ends, 2.0, 0.4)
    route.vertical(script, "metal3", 2.0, *ends, 0.4)
    assert boxes(script, "metal2") == [(um(0.8), um(1.8), um(5.2), um(2.2))]
    assert boxes(script, "metal3") == [(um(1.8), um(0.8), um(2.2), um(5.2))]


@pytest.mark.parametrize("tracks", [{"A": 1.0, "B": 3.0}, {"B": 3.0, "A": 1.0}])
def test_channel_spans_its_lowest_and_highest_track(tracks):
    channel = route.Channel(tracks)
    assert channel.low == pytest.approx(1.0 - route.TRACK_WIDTH / 2)
    assert channel.high == pytest.approx(3.0 + route.TRACK_WIDTH / 2)


def unequal_fets():
    """A 4 um and a 2 um nfet that share their A strip."""
    tall = route.Fet("nfet", 4.0, 0.5, ("G",), ("A", "B"))
    short = route.Fet("nfet", 2.0, 0.5, ("G",), ("A", "C"))
    return tall, short


@pytest.mark.parametrize("reverse", [False, True])
def test_row_pads_reach_the_taller_fet(reverse):
    tall, short = unequal_fets()
    row = route.Row([[short, tall] if reverse else [tall, short]], 0.0, 0.0)
    assert row.pad_top == pytest.approx(4.0 + route.PAD_SPAN["nfet"][1])


@pytest.mark.parametrize("reverse", [False, True])
def test_strip_tracks_stay_under_the_shortest_strip_of_their_net(reverse):
    tall, short = unequal_fets()
    row = route.Row([[short, tall] if reverse else [tall, short]], 0.0, 0.0)
    channel = route.strip_channel(row)
    # B alone on the tall fet takes the top slot, A is held under the short fet's strips, C below A
    top = 4.0 - route.STRIP_REACH
    assert channel.y == pytest.approx({"B": top, "A": top - 4 * route.TRACK_PITCH, "C": top - 5 * route.TRACK_PITCH})
    assert channel.y["A"] <= short.top - route.STRIP_REACH


@pytest.mark.parametrize("reach", [[1.0, 5.0, 3.0], [5.0, 3.0, 1.0]])
@pytest.mark.parametrize("landing", [4.0, -2.0])
def test_tracks_and_spines_run_to_their_farthest_ends(reach, landing):
    script = Script("test")
    router = route.Router(script)
    channel = router.add(route.Channel({"A": 1.0}))
    channel.reach["A"].extend(reach)
    router.spine("A", 2.0)
    router.land("A", landing)
    router.finish()
    half = route.TRACK_WIDTH / 2
    assert boxes(script, "metal2")[-1] == (um(1.0 - route.TRACK_OVERHANG), um(1.0 - half),
                                           um(5.0 + route.TRACK_OVERHANG), um(1.0 + half))
    low, high = sorted((1.0, landing))
    spine = route.SPINE_WIDTH / 2
    assert boxes(script, "metal3")[-1] == (um(2.0 - spine), um(low - spine), um(2.0 + spine), um(high + spine))

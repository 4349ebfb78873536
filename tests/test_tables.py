import re
import shutil

import numpy as np
import pytest

from milcos.sim import spice
from milcos.model import tables
from milcos.model.tables import (
    DEVICES,
    NOISE_TAG,
    QUANTITIES,
    SMALL_SIGNAL,
    Table,
    TableError,
    build_tables,
    parse_noise,
    parse_raw,
    table_corners,
    tabulate,
)

CORNER = ("tt", 27)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    (path,) = build_tables(folder, corners=[CORNER])
    return folder, path


@pytest.fixture(scope="module")
def table(built):
    return Table.load(*CORNER, built[0])


@pytest.fixture(scope="module")
def run_files(built):
    run = built[0] / "runs" / "tt_27"
    return (run / "dc.raw").read_text(), (run / "ngspice.out").read_text()


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Operating points of lone w = 10 um devices, simulated apart from the tables."""
    biases = {"n": ("nfet", 0.6125, 0.9), "p1": ("pfet", 0.6125, 0.9), "p2": ("pfet", 1.0125, 0.9)}
    lines = ["* direct operating points", *spice.model_lines(*CORNER), "Vsup sup 0 1.8"]
    for name, (device, vgs, vds) in biases.items():
        if device == "nfet":
            lines += [f"Vg{name} g{name} 0 {vgs}", f"Vd{name} d{name} 0 {vds}",
                      f"X{name} d{name} g{name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1"]
        else:
            lines += [f"Vg{name} g{name} 0 {1.8 - vgs}", f"Vd{name} d{name} 0 {1.8 - vds}",
                      f"X{name} d{name} g{name} sup sup sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1"]
    lines += [".control", "op"]
    for name, (device, _, _) in biases.items():
        sign = "-" if device == "nfet" else ""
        lines += [f"let id_{name} = {sign}i(vd{name})",
                  f"let gm_{name} = @m.x{name}.msky130_fd_pr__{device}_01v8[gm]",
                  f"print id_{name} gm_{name}"]
    lines += ["quit", ".endc", ".end", ""]
    output = spice.run("\n".join(lines), tmp_path_factory.mktemp("direct"), 120)
    return {name: (bias, spice.figure(output, f"id_{name}"), spice.figure(output, f"gm_{name}"))
            for name, bias in biases.items()}


def test_corners_come_from_the_limits():
    assert table_corners() == [("tt", 27), ("ss", -20), ("ss", 125), ("tt", -20), ("tt", 125), ("ff", -20), ("ff", 125)]


def test_build_writes_the_named_table(built):
    folder, path = built
    assert path == folder / "tt_27.npz"
    timing = (folder / "timing.txt").read_text()
    assert "cpu_s = " in timing and "wall_s = " in timing


# garbled or missing simulator output

def test_garbled_raw_value_fails(run_files):
    raw, _ = run_files
    lines = raw.rstrip().splitlines()
    lines[-1] = "\t1.2.3e-4"
    with pytest.raises(TableError, match="1.2.3e-4"):
        parse_raw("\n".join(lines))


def test_truncated_raw_fails(run_files):
    raw, _ = run_files
    with pytest.raises(TableError, match="values for"):
        parse_raw("\n".join(raw.rstrip().splitlines()[:-1]))


def test_missing_figure_fails(run_files):
    raw, output = run_files
    renamed = raw.replace("msky130_fd_pr__nfet_01v8[gm]", "msky130_fd_pr__nfet_01v8[gmx]", 1)
    with pytest.raises(TableError, match=r"\[gm\]"):
        tabulate(parse_raw(renamed), parse_noise(output), "run")


def test_garbled_noise_line_fails(run_files):
    _, output = run_files
    line = next(line for line in output.splitlines() if line.startswith(NOISE_TAG))
    garbled = line.rsplit(" ", 1)[0] + " -nan"
    with pytest.raises(TableError, match="nan"):
        parse_noise(output.replace(line, garbled))


def test_missing_noise_point_fails(run_files):
    raw, output = run_files
    line = next(line for line in output.splitlines() if line.startswith(NOISE_TAG))
    with pytest.raises(TableError, match="no noise for"):
        tabulate(parse_raw(raw), parse_noise(output.replace(line, "")), "run")


def test_zero_noise_fails(run_files):
    _, output = run_files
    line = next(line for line in output.splitlines() if line.startswith(NOISE_TAG))
    fields = line.split()
    fields[-1] = "0"
    with pytest.raises(TableError, match="non-positive"):
        parse_noise(output.replace(line, " ".join(fields)))


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("value", ["0", "-1e-22"])
def test_non_positive_noise_anywhere_in_the_line_fails(position, value):
    spectra = ["3e-22", "1e-22", "2e-22", "1e-25", "1e-22", "1e-22"]
    line = f"{NOISE_TAG} nfet 0 0.9 0.6 1000 10000000 " + " ".join(spectra)
    assert parse_noise(line) == {("nfet", 0, 900, 600): (1e-22, 2e-22)}
    spectra[position] = value
    with pytest.raises(TableError, match="non-positive"):
        parse_noise(f"{NOISE_TAG} nfet 0 0.9 0.6 1000 10000000 " + " ".join(spectra))


# table files

def test_missing_table_names_file(tmp_path):
    with pytest.raises(TableError, match=str(tmp_path / "tt_27.npz")):
        Table.load("tt", 27, tmp_path)


def test_garbled_table_names_file(tmp_path):
    path = tmp_path / "ss_m20.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match=str(path)):
        Table.load("ss", -20, tmp_path)


def test_table_missing_an_array_names_file(built, tmp_path):
    with np.load(built[1]) as data:
        arrays = {name: data[name] for name in data.files if name != "pfet_gm"}
    path = tmp_path / "tt_27.npz"
    np.savez(path, **arrays)
    with pytest.raises(TableError, match=f"{path}.*pfet_gm"):
        Table.load("tt", 27, tmp_path)


def test_table_of_another_corner_fails(built, tmp_path):
    shutil.copy(built[1], tmp_path / "ff_125.npz")
    with pytest.raises(TableError, match="not ff 125"):
        Table.load("ff", 125, tmp_path)


def small_arrays():
    """A table of one length on a coarse grid, every figure 1e-6 per um."""
    arrays = {
        "process": np.array("tt"), "temp": np.array(27.0), "width": np.array(10.0), "lengths": np.array([0.5]),
        "vgs": np.array([0.0, 0.9, 1.8]), "vds": np.array([0.1, 1.8]),
        "noise_vgs": np.array([0.3, 1.8]), "noise_vds": np.array([0.3, 1.5]),
    }
    for device in DEVICES:
        for quantity in QUANTITIES:
            arrays[f"{device}_{quantity}"] = np.full((1, 3, 2) if quantity in SMALL_SIGNAL else (1, 2, 2), 1e-6)
    return arrays


def saved(folder, **changes):
    path = folder / "tt_27.npz"
    np.savez(path, **{**small_arrays(), **changes})
    return path


def test_small_table_loads(tmp_path):
    saved(tmp_path)
    assert Table.load("tt", 27, tmp_path).point("nfet", 0.5, 0.45, 0.9, noise=False)["id"] == pytest.approx(1e-6)


@pytest.mark.parametrize("cut", [0.1, 0.5, 0.99])
def test_truncated_table_names_file(tmp_path, cut):
    path = saved(tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:int(len(content) * cut)])
    with pytest.raises(TableError, match=f"^{re.escape(str(path))}: garbled table"):
        Table.load("tt", 27, tmp_path)


def test_table_with_a_flipped_byte_names_file(tmp_path):
    path = saved(tmp_path)
    content = bytearray(path.read_bytes())
    # inside the stored data of the first array, past its zip and npy headers
    start = content.index(b"\x93NUMPY") + 128
    content[start] ^= 0xFF
    path.write_bytes(bytes(content))
    with pytest.raises(TableError, match=f"^{re.escape(str(path))}: garbled table .*Bad CRC-32"):
        Table.load("tt", 27, tmp_path)


@pytest.mark.parametrize("changes, problem", [
    ({"nfet_gm": np.full((1, 3, 1), 1e-6)}, r"nfet_gm has shape \(1, 3, 1\)"),
    ({"pfet_thermal": np.full((1, 3, 2), 1e-6)}, r"pfet_thermal has shape \(1, 3, 2\)"),
    ({"nfet_cgs": np.array([[[1e-15, np.nan]] * 3])}, "nfet_cgs has non-finite values"),
    ({"pfet_flicker": np.array([[[1e-20, np.inf]] * 2])}, "pfet_flicker has non-finite values"),
    ({"nfet_id": np.array([[[1e-6, -1e-9]] * 3])}, "nfet_id has non-positive values"),
    ({"vds": np.array([1.8, 0.1])}, "a bias axis is not rising"),
    ({"noise_vgs": np.array([0.3])}, "a bias axis is not rising"),
    ({"temp": np.array("hot")}, "garbled table, temp not numbers"),
    ({"lengths": np.array(["half"])}, "garbled table, lengths not numbers"),
    ({"nfet_id": np.array([None, 1e-6], dtype=object)}, "garbled table .*allow_pickle"),
])
def test_garbled_table_content_names_file(tmp_path, changes, problem):
    path = saved(tmp_path, **changes)
    with pytest.raises(TableError, match=f"^{re.escape(str(path))}: .*{problem}"):
        Table.load("tt", 27, tmp_path)


@pytest.mark.parametrize("name, text", [
    ("nfet_gm", np.full((1, 3, 2), "1e-6")),
    ("vgs", np.array(["0", "0.9", "1.8"])),
])
def test_text_in_a_number_field_names_file(tmp_path, name, text):
    path = saved(tmp_path, **{name: text})
    with pytest.raises(TableError, match=f"^{re.escape(str(path))}: garbled table"):
        Table.load("tt", 27, tmp_path)


# lookups

def test_unknown_length_fails(table):
    with pytest.raises(TableError, match="0.35 um"):
        table.point("nfet", 0.35, 0.7, 0.9)


@pytest.mark.parametrize("vgs, vds", [(1.85, 0.9), (-0.01, 0.9), (0.7, 0.02), (0.7, 2.01)])
def test_bias_outside_grid_fails(table, vgs, vds):
    with pytest.raises(TableError, match="outside"):
        table.point("nfet", 0.5, vgs, vds, noise=False)


def test_bias_outside_noise_grid_fails(table):
    assert table.point("nfet", 0.5, 0.2, 0.9, noise=False)["id"] > 0
    with pytest.raises(TableError, match="noise grid"):
        table.point("nfet", 0.5, 0.2, 0.9)


@pytest.mark.parametrize("device, length, vgs, vds", [
    ("nfet", 0.5, 0.6413, 0.9),
    ("nfet", 2.0, 0.9, None),
    ("pfet", 1.0, 1.1337, 0.6),
    ("pfet", 0.15, 0.87, None),
])
def test_vgs_for_current_round_trip(table, device, length, vgs, vds):
    current = table.point(device, length, vgs, vgs if vds is None else vds, noise=False)["id"]
    assert table.vgs_for_current(device, length, current, vds) == pytest.approx(vgs, abs=1e-6)


@pytest.mark.parametrize("current", [1.0, 1e-30, 0.0])
def test_current_out_of_range_fails(table, current):
    with pytest.raises(TableError):
        table.vgs_for_current("nfet", 0.5, current, 0.9)


# current along VGS with a leakage bump at 0.2 V, the same at every VDS
BUMPED = [1e-10, 1e-9, 1e-6, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3]


def bumped_table(vgs=None, vds=(0.1, 0.5, 1.0)):
    vgs = np.round(np.arange(11) * 0.1, 3) if vgs is None else np.array(vgs)
    current = np.tile(np.array(BUMPED)[None, :, None], (1, 1, len(vds)))
    return Table("bumped.npz", {"process": np.array("tt"), "temp": np.array(27.0), "lengths": np.array([0.5]),
                                "vgs": vgs, "vds": np.array(vds), "noise_vgs": np.array([0.3, 0.9]),
                                "noise_vds": np.array([0.3, 0.9]), "nfet_id": current})


@pytest.mark.parametrize("vds", [0.5, None])
def test_vgs_for_current_takes_the_last_crossing(vds):
    # 5e-7 A/um is met at 0.190 V on the bump's rise, and at 0.670 V, the bias
    vgs = bumped_table().vgs_for_current("nfet", 0.5, 5e-7, vds)
    assert vgs == pytest.approx(0.6 + 0.1 * np.log10(5), abs=1e-9)


@pytest.mark.parametrize("vgs, vds", [
    (np.round(np.arange(11) * 0.1, 3), (0.1, 0.5, 1.0)),
    (np.round(np.arange(11) * 0.1 + 0.1, 3), (0.05, 0.5, 1.2)),
])
def test_diode_search_keeps_to_both_axes(vgs, vds):
    # the VDS axis starts above the VGS axis, then below it and ends beyond it
    table = bumped_table(vgs, vds)
    low = table.vgs_for_current("nfet", 0.5, 5e-7, None)
    assert vgs[0] <= low <= vgs[-1] and vds[0] <= low <= vds[-1]
    assert table.lookup("nfet", 0, "id", low, low) == pytest.approx(5e-7, rel=1e-9)


@pytest.mark.parametrize("vgs, expected", [(0.0, BUMPED[0]), (1.0, BUMPED[-1]), (0.2, BUMPED[2])])
@pytest.mark.parametrize("vds", [0.1, 1.0])
def test_lookup_at_either_end_of_the_grid(vgs, expected, vds):
    assert bumped_table().lookup("nfet", 0, "id", vgs, vds) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("workers, used", [(2, 2), (5, 3)])
def test_table_runs_use_no_more_workers_than_corners(tmp_path, monkeypatch, workers, used):
    monkeypatch.setattr(tables, "build_one", lambda process, temp, out_dir: tables.table_path(process, temp, out_dir))
    corners = [("tt", 27), ("ss", -20), ("ff", 125)]
    paths = build_tables(tmp_path, workers=workers, corners=corners)
    assert paths == [tmp_path / "tt_27.npz", tmp_path / "ss_m20.npz", tmp_path / "ff_125.npz"]
    assert f"workers = {used}\n" in (tmp_path / "timing.txt").read_text()


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_vgs_for_current_needs_a_positive_target(current):
    with pytest.raises(TableError, match="must be positive"):
        bumped_table().vgs_for_current("nfet", 0.5, current, 0.5)


@pytest.mark.parametrize("current", [2e-3, 5e-11])
def test_target_beyond_the_table_names_its_range(current):
    with pytest.raises(TableError, match="lies outside the table's 1e-10 to 0.001 A/um"):
        bumped_table().vgs_for_current("nfet", 0.5, current, 0.5)


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 0.5, 1e-6, 1.5), r"VDS = 1\.5 V lies outside the table's 0\.1 to 1 V"),
    (("nfet", 0.35, 1e-6, 0.5), "length 0.35 um is not in bumped.npz"),
    (("nmos", 0.5, 1e-6, 0.5), "no device 'nmos'"),
])
def test_vgs_for_current_refuses(arguments, message):
    with pytest.raises(TableError, match=message):
        bumped_table().vgs_for_current(*arguments)


@pytest.mark.parametrize("name", ["n", "p1", "p2"])
def test_table_matches_direct_op(table, direct, name):
    (device, vgs, vds), current, gm = direct[name]
    point = table.point(device, 0.5, vgs, vds)
    assert point["id"] * 10 == pytest.approx(current, rel=0.02)
    assert point["gm"] * 10 == pytest.approx(gm, rel=0.02)


def test_interpolation_between_neighbours(table):
    index = table.lengths.index(0.5)
    column = list(table.vds).index(0.9)
    row = list(table.vgs).index(0.6)
    current = table.arrays["nfet_id"][index, :, column]
    assert current[row] < table.point("nfet", 0.5, 0.6125, 0.9)["id"] < current[row + 1]
    assert table.point("nfet", 0.5, 0.6, 0.9)["id"] == pytest.approx(current[row], rel=1e-12)
    assert table.point("nfet", 0.5, 0.625, 0.9)["id"] == pytest.approx(current[row + 1], rel=1e-12)

    # gds falls along VDS in saturation, so the other order is covered too
    conductance = table.arrays["nfet_gds"][index, list(table.vgs).index(0.8), :]
    low, high = column, column + 1
    assert conductance[low] > conductance[high]
    assert conductance[high] < table.point("nfet", 0.5, 0.8, 0.925)["gds"] < conductance[low]

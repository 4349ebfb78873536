import shutil

import numpy as np
import pytest

from milcos import spice
from milcos.tables import (
    NOISE_TAG,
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

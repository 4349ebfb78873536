import re
from collections import Counter
from pathlib import Path

import pytest

from milcos.design import load_design
from milcos.bench.spread import Spread, SpreadError, magic_config, read_runs
from milcos.layout import extract as extraction
from milcos.layout import pierce_xo
from milcos.layout.extract import carry_fingers, extract, scaled_models
from milcos.layout.magic import LayoutError

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parents[1] / "signoff" / "pierce_xo.toml"
GARBLED = [line for line in (CASES / "extracted_garbled.spice").read_text().splitlines() if not line.startswith("*")]


def devices(netlist):
    """Finger count of every device, keyed by model, size and the set of its nodes."""
    counts = Counter()
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        values = dict(word.split("=", 1) for word in words[first:])
        key = (words[first - 1], values.get("w"), values.get("l"), tuple(sorted(words[1:first - 1])))
        counts[key] += int(values.get("mult", 1))
    return counts


# post-pass on hand-written netlists

def test_kit_models_that_scale_by_mult():
    scaled = scaled_models()
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pnp_05v5_w3p40l3p40"):
        assert model in scaled
    assert "sky130_fd_pr__res_generic_nd__hv" not in scaled


def test_merged_devices_carry_their_finger_count():
    text = carry_fingers((CASES / "extracted_merged.spice").read_text(), scaled_models())
    assert text == (CASES / "extracted_merged_expected.spice").read_text()


def test_mult_equals_each_line_own_count():
    text = carry_fingers((CASES / "extracted_merged.spice").read_text(), scaled_models())
    pairs = re.findall(r" M=(\d+) mult=(\d+)", text)
    assert sorted(int(count) for count, _ in pairs) == [1, 3, 5, 8, 16]
    assert all(count == mult for count, mult in pairs)
    assert text.count("mult=") == len(pairs)


def test_unmerged_lines_are_left_alone():
    source = (CASES / "extracted_merged.spice").read_text().splitlines()
    text = carry_fingers("\n".join(source), scaled_models()).splitlines()
    kept = [line for line in source if " M=" not in line and not line.startswith("+") and not line.startswith("X8")]
    assert all(line in text for line in kept)


@pytest.mark.parametrize("line", GARBLED)
def test_garbled_line_fails(line):
    with pytest.raises(LayoutError, match="line 3"):
        carry_fingers(f"* garbled\n.subckt small a b\n{line}\n.ends\n", scaled_models())


def test_orphan_continuation_fails():
    with pytest.raises(LayoutError, match="continuation"):
        carry_fingers((CASES / "extracted_orphan_continuation.spice").read_text(), scaled_models())


def test_model_without_mult_fails():
    line = "X0 VDD bias XOUT VDD sky130_fd_pr__pfet_01v8 w=8 l=1 M=3"
    with pytest.raises(LayoutError, match="takes no mult"):
        carry_fingers(f".subckt small a b\n{line}\n.ends\n", {"sky130_fd_pr__nfet_01v8"})


def test_refused_netlist_is_removed(tmp_path, monkeypatch):
    def garbled(gds, cell, work, commands, product, timeout=600):
        product.write_text(f".subckt {cell} a b\n{GARBLED[0]}\n.ends\n")
        return product

    monkeypatch.setattr(extraction, "run_flat", garbled)
    with pytest.raises(LayoutError):
        extract("small", tmp_path, tmp_path)
    assert not (tmp_path / "small.spice").exists()


# finger counts against Magic's per-finger netlist of the whole block

@pytest.fixture(scope="module")
def block_layout(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout")
    pierce_xo.generate(load_design(), directory)
    return directory


def test_fingers_match_the_unmerged_extraction(block_layout, tmp_path):
    merged = extract("pierce_xo", block_layout, tmp_path / "merged").read_text()
    unmerged = extract("pierce_xo", block_layout, tmp_path / "unmerged", merge=False).read_text()
    assert re.search(r" M=\d+ mult=\d+", merged) and " M=" not in unmerged
    assert re.search(r"sky130_fd_pr__pnp_05v5_W3p40L3p40 M=\d+ mult=", merged)
    assert devices(merged) == devices(unmerged)


# configuration for Magic's own netlist

def test_magic_config_drops_only_the_extracted_key(tmp_path):
    path = magic_config(CONFIG, tmp_path)
    assert "extracted" not in path.read_text()
    kept = [line for line in CONFIG.read_text().splitlines() if not line.startswith("extracted")]
    assert path.read_text().splitlines() == kept


def test_config_without_extracted_key_fails(tmp_path):
    with pytest.raises(SpreadError, match="no extracted netlist"):
        magic_config(CASES / "signoff_without_extracted.toml", tmp_path)


def sampled(folder, margins, summary):
    """Sample logs of the nr bench at slow_low_cold and the lines sign-off prints about them."""
    for sample, margin in enumerate(margins, 1):
        log = folder / "nr" / f"slow_low_cold_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"gain_margin = {margin}\nidd_ua = 300\n")
    return (f"nr slow_low_cold mismatch: {len(margins)} runs, {summary}, idd_ua=300..300(sigma 0)\n"
            f"Not a sign-off. Extracted netlists; runs in {folder}\n")


@pytest.mark.parametrize("margins", [[5.1, 5.7, 6.3], [6.3, 5.7, 5.1]])
def test_spread_takes_the_least_and_greatest_sample(tmp_path, margins):
    output = sampled(tmp_path, margins, "gain_margin=5.1..6.3(sigma 0.6)")
    values = read_runs(output, "nr", "slow_low_cold", 3, ("gain_margin", "idd_ua"))
    assert values["gain_margin"] == margins
    line = Spread("merged", values, 1.0).line("gain_margin")
    assert line == "| gain_margin | merged | 5.1 | 6.3 | 0.6 |"


@pytest.mark.parametrize("summary", ["gain_margin=6.3..5.1(sigma 0.6)", "gain_margin=5.1..5.7(sigma 0.6)",
                                     "gain_margin=5.7..6.3(sigma 0.6)"])
def test_spread_against_another_summary_fails(tmp_path, summary):
    output = sampled(tmp_path, [5.1, 5.7, 6.3], summary)
    with pytest.raises(SpreadError, match="not what signoff printed"):
        read_runs(output, "nr", "slow_low_cold", 3, ("gain_margin", "idd_ua"))


def test_failed_runs_fail_the_spread():
    output = (CASES / "signoff_sim_failed.txt").read_text()
    with pytest.raises(SpreadError, match="runs failed"):
        read_runs(output, "nr", "slow_low_cold", 30, ("gain_margin", "idd_ua"))

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
MUTATIONS = ROOT / "tests" / "mutations"
COPIED = ("milcos", "benches", "tests", "design", "signoff", "pyproject.toml")

# patch: the fast tests that must catch it
CATCHERS = {
    "centroid_least_pair": ["tests/test_layout_checker.py::test_group_is_judged_by_its_farthest_pair"],
    "ring_first_loop": ["tests/test_layout_checker.py::test_ring_is_judged_by_the_loop_that_holds_most"],
    "startup_greater_ratio": ["tests/test_startup.py::test_start_in_one_transient_alone_gives_no_margin"],
    "design_no_finite_check": ["tests/test_design.py::test_value_that_is_not_finite_fails"],
    "design_no_upper_bound": ["tests/test_design.py::test_bound_holds_and_just_past_it_fails"],
    "vgs_first_crossing": ["tests/test_tables.py::test_vgs_for_current_takes_the_last_crossing"],
    "feedback_body_on_xin": ["tests/test_schematic.py::test_every_body_sits_on_its_rail"],
}

# prints the root of the milcos that a run in the copy imports, and the file of each module named
IMPORTED = """\
import importlib, sys
import milcos.design
print(milcos.design.ROOT)
for name in sys.argv[1:]:
    print(importlib.import_module(name).__file__)
"""


def copy_repository(destination):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, destination / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
        else:
            shutil.copy2(source, destination / name)


def environment(copy):
    # No bytecode is written, so a module patched within the second of its first import is never
    # run from a stale cache that has the same size and time stamp.
    return {**os.environ, "PYTHONPATH": str(copy), "PYTHONDONTWRITEBYTECODE": "1"}


def run_tests(copy, tests):
    result = subprocess.run([str(PYTHON), "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                            cwd=copy, env=environment(copy), capture_output=True, text=True)
    summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ""
    failed = re.search(r"\b(\d+) failed\b", summary)
    return result, summary, int(failed.group(1)) if failed else 0


def changed_lines(patch):
    """Files the patch touches, each with its added and removed lines."""
    files = {}
    for line in patch.splitlines():
        if line.startswith("+++ b/"):
            current = files.setdefault(line[6:], ([], []))
        elif line.startswith("+") and not line.startswith("+++"):
            current[0].append(line[1:])
        elif line.startswith("-") and not line.startswith("---"):
            current[1].append(line[1:])
    return files


def test_every_patch_has_its_catchers():
    assert sorted(path.stem for path in MUTATIONS.glob("*.patch")) == sorted(CATCHERS)


@pytest.mark.parametrize("name", sorted(CATCHERS))
def test_mutation_is_caught(tmp_path, name):
    assert PYTHON.is_file(), f"no {PYTHON}; run make setup"
    assert shutil.which("patch"), "patch is not on PATH"
    patch = (MUTATIONS / f"{name}.patch").read_text()
    assert patch.startswith("Deliberate test bug: ")
    copy = tmp_path / "repository"
    copy.mkdir()
    copy_repository(copy)

    # the catchers pass on the copy as it is
    result, summary, failed = run_tests(copy, CATCHERS[name])
    assert result.returncode == 0 and failed == 0, f"catchers fail before the patch: {summary}\n{result.stdout[-3000:]}"

    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(MUTATIONS / f"{name}.patch")], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"{name}.patch does not apply:\n{applied.stdout}{applied.stderr}"

    # the copy's milcos, with the patched lines, is what a run there imports
    files = changed_lines(patch)
    modules = [path[:-3].replace("/", ".") for path in files if path.endswith(".py")]
    imported = subprocess.run([str(PYTHON), "-c", IMPORTED, *modules], cwd=copy, env=environment(copy),
                              capture_output=True, text=True)
    assert imported.returncode == 0, imported.stderr
    root, *module_files = imported.stdout.split()
    assert Path(root) == copy
    assert [Path(file) for file in module_files] == [copy / path for path in files if path.endswith(".py")]
    for path, (added, removed) in files.items():
        text = (Path(root) / path).read_text().splitlines()
        assert all(line in text for line in added)
        assert not any(line in text for line in removed if line.strip() and line not in added)

    result, summary, failed = run_tests(copy, CATCHERS[name])
    assert result.returncode != 0 and failed > 0, f"{name} survives {CATCHERS[name]}: {summary}"

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "milcos"

# Floors of the package, lowest first: a module may import from its own floor or one below, and
# never round a circle. layout needs the kit's models from sim and stands beside model.
FLOORS = {
    "milcos": 0,
    "milcos.design": 0,
    "milcos.schematic": 0,
    "milcos.sim": 1,
    "milcos.model": 2,
    "milcos.layout": 2,
    "milcos.noise": 3,
    "milcos.bench": 4,
    "milcos.cli": 5,
}


def module_name(path, root=PACKAGE):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def modules(root=PACKAGE):
    return {module_name(path, root): path for path in sorted(root.rglob("*.py"))}


def floor(name):
    """The floor of a module: its own, or that of the sub-package that holds it; None for an unplaced one."""
    if name in FLOORS:
        return FLOORS[name]
    parts = name.split(".")
    for end in range(len(parts) - 1, 1, -1):
        prefix = ".".join(parts[:end])
        if prefix in FLOORS:
            return FLOORS[prefix]
    return None


def imported(path, name, known):
    """The package's modules that a module imports, at its top or inside a function."""
    is_package = path.name == "__init__.py"
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = name.split(".")[:len(name.split(".")) - node.level + (1 if is_package else 0)]
                base = ".".join(anchor + ([base] if base else []))
            # a name imported from a package may be one of its modules
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
        else:
            continue
        for target in targets:
            if target.split(".")[0] != "milcos":
                continue
            while target and target not in known:
                target = target.rpartition(".")[0]
            if not target:
                raise ValueError(f"{name} imports a milcos module that does not exist")
            if target != name:
                found.add(target)
    return found


def graph(root=PACKAGE):
    known = modules(root)
    return {name: imported(path, name, known) for name, path in known.items()}


def upward(edges):
    """Each import from a higher floor, and each module without a floor."""
    found = []
    for name, targets in sorted(edges.items()):
        if floor(name) is None:
            found.append(f"{name} stands on no floor")
            continue
        for target in sorted(targets):
            if floor(target) is None or floor(target) > floor(name):
                found.append(f"{name} (floor {floor(name)}) imports {target} (floor {floor(target)})")
    return found


def circles(edges):
    """Each circle of imports, once, as the modules round it."""
    found, state = [], {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges.get(name, ())):
            if state.get(target) == "open":
                circle = trail[trail.index(target):] + [target]
                found.append(" -> ".join(circle))
            elif target not in state:
                visit(target, trail + [target])
        state[name] = "done"

    for name in sorted(edges):
        if name not in state:
            visit(name, [name])
    return found


# the package

def test_every_module_stands_on_a_floor():
    assert [name for name in modules() if floor(name) is None] == []


def test_no_module_imports_from_a_higher_floor():
    assert upward(graph()) == []


def test_no_imports_go_round_a_circle():
    assert circles(graph()) == []


def test_the_modules_are_where_the_floors_say():
    names = set(modules())
    for name in ("milcos.sim.steady", "milcos.model.tables", "milcos.noise.isfbench", "milcos.bench.osc",
                 "milcos.bench.quiet", "milcos.layout.checker", "milcos.cli"):
        assert name in names


# the checks themselves

def write(root, files):
    for relative, text in files.items():
        path = root / "milcos" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "milcos"


def test_import_inside_a_function_counts(tmp_path):
    package = write(tmp_path, {"__init__.py": "", "sim/__init__.py": "", "model/__init__.py": "",
                               "sim/spice.py": "def run():\n    from milcos.model import tables\n",
                               "model/tables.py": "from milcos.sim.spice import run\n"})
    edges = graph(package)
    assert edges["milcos.sim.spice"] == {"milcos.model.tables"}
    assert upward(edges) == ["milcos.sim.spice (floor 1) imports milcos.model.tables (floor 2)"]
    assert circles(edges) == ["milcos.model.tables -> milcos.sim.spice -> milcos.model.tables"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_circle_on_one_floor_is_found_from_either_end(tmp_path, order):
    first, second = order
    package = write(tmp_path, {"__init__.py": "", "noise/__init__.py": "",
                               f"noise/{first}.py": f"import milcos.noise.{second}\n",
                               f"noise/{second}.py": f"from milcos.noise import {first}\n"})
    edges = graph(package)
    assert upward(edges) == []
    assert len(circles(edges)) == 1


def test_import_from_the_floor_below_passes(tmp_path):
    package = write(tmp_path, {"__init__.py": "", "design.py": "", "sim/__init__.py": "",
                               "sim/spice.py": "from milcos.design import ROOT\nimport numpy\n"})
    edges = graph(package)
    assert edges["milcos.sim.spice"] == {"milcos.design"}
    assert upward(edges) == [] and circles(edges) == []


def test_module_on_no_floor_fails(tmp_path):
    package = write(tmp_path, {"__init__.py": "", "size.py": "from milcos import design\n", "design.py": ""})
    assert upward(graph(package)) == ["milcos.size stands on no floor"]


def test_module_that_does_not_parse_fails(tmp_path):
    package = write(tmp_path, {"__init__.py": "", "design.py": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        graph(package)

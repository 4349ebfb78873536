"""ngspice in batch mode: one thread a run, one folder a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def combined_models():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SpiceError(f"no combined model library in {path}")
    return path


MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
# Temperatures accepted for the kit's models, in C: from the coldest corner of the kit's libraries
# to 25 C above the specification's hottest corner. A deck outside them is refused, not run.
KIT_TEMPERATURES = (-40.0, 150.0)


def model_lines(process, temp, res="nom", cap="nom"):
    """The combined library's section for a corner, written out as plain includes.

    ngspice reads '.lib FILE SECTION' by scanning the whole library, which costs 7 to 10 s a run;
    the same files included directly load in well under a second.
    """
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"unknown process {process!r}")
    low, high = KIT_TEMPERATURES
    if not low <= temp <= high:
        raise SpiceError(f"a temperature of {temp:g} C lies outside the kit's {low:g} to {high:g} C")
    for name, value in (("res", res), ("cap", cap)):
        if value not in ("nom", "high", "low"):
            raise SpiceError(f"unknown {name} corner {value!r}")
    if (res == "nom") != (cap == "nom"):
        raise SpiceError("the kit pairs a nominal resistor corner only with a nominal capacitor corner")
    base = combined_models()
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        *(f"continuous/models_{name}.spice" for name in MODEL_FILES),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        if not (base / name).is_file():
            raise SpiceError(f"no model file {base / name}")
        lines.append(f".include {base / name}")
    lines.append(f".temp {temp}")
    return lines


def corner_deck(title, corner, netlists, body, seed=None):
    """A deck at a corner: its title, the corner's models, .param vdd, the netlists, then the body.

    With a seed the kit's mismatch is switched on and ngspice draws that sample.
    """
    header = model_lines(corner.process, corner.temp, corner.res, corner.cap)
    if seed is not None:
        header = [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in header] + [f".option seed={seed}"]
    includes = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join([f"* {title} at {corner.name}", *header, f".param vdd={corner.vdd}", *includes, body])


def kit_init():
    """The kit's own ngspice init lines (HSPICE compatibility, model checks off), as sign-off runs its decks."""
    path = pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    try:
        lines = [line.strip() for line in path.read_text().splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read the kit's ngspice init {path} ({error})") from None
    lines = [line for line in lines if line and not line.startswith("*")]
    if not any(line.startswith("set ngbehavior=") for line in lines):
        raise SpiceError(f"{path} sets no ngbehavior")
    return lines


def run(deck, folder, timeout=600, as_signoff=False):
    """Runs one deck in its own folder and returns what ngspice printed; as_signoff runs it with the kit's
    ngspice init, as sign-off does."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    init = ["set num_threads=1"] + (kit_init() if as_signoff else [])
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                timeout=timeout, env=environment, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    raw = result.stdout + result.stderr
    (folder / "ngspice.out").write_bytes(raw)
    try:
        output = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = raw.count(b"\n", 0, error.start) + 1
        raise SpiceError(f"ngspice printed a byte that is not UTF-8 (0x{raw[error.start]:02x} on line {line} of "
                         f"{folder / 'ngspice.out'}), most likely echoed from a netlist that is not UTF-8 text") from None
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder}")
    for line in output.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "fatal error" in line or "is not available" in line:
            raise SpiceError(f"ngspice reported '{line.strip()}' in {folder}")
    return output


def wrdata_rows(path, error):
    """The split non-empty lines of a wrdata file, header first."""
    path = Path(path)
    if not path.is_file():
        raise error(f"ngspice wrote no {path.name}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read {path.name}: {problem}") from None
    return [line.split() for line in text.splitlines() if line.strip()]


def wrdata_values(rows, width, name, error):
    """The data rows after the header as an array, each of the width and every value finite."""
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise error(f"{name} line {number} has {len(row)} fields, not {width}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise error(f"{name} line {number} is not numeric") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise error(f"{name} holds a value that is not finite")
    return data


def fill_bench(template, fields, header, netlist, error):
    """A bench from its template: each {field} filled, ngspice's own {{expressions}} kept as {expressions},
    and the header and netlist included after the title line."""
    body = Path(template).read_text().replace("{{", "\0").replace("}}", "\1")
    for name, value in fields.items():
        if "{" + name + "}" not in body:
            raise error(f"{Path(template).name} has no field {name}")
        body = body.replace("{" + name + "}", value)
    left = re.findall(r"\{(\w+)\}", body)
    if left:
        raise error(f"{Path(template).name} has fields that nothing fills: {', '.join(left)}")
    body = body.replace("\0", "{").replace("\1", "}")
    title, rest = body.split("\n", 1)
    return "\n".join([title, *(f".include {Path(path).resolve()}" for path in (header, netlist)), rest])


def raw_header(text, where, error, fields_per_variable=None):
    """Variable names and point count of an ngspice raw file's header of real vectors; a variable line
    holds its number, name and type, and more (a noise plot's grid) unless fields_per_variable is set."""
    names, fields, listing = [], {}, False
    for line in text.splitlines():
        if listing:
            parts = line.split()
            wrong = len(parts) < 3 if fields_per_variable is None else len(parts) != fields_per_variable
            if wrong or parts[0] != str(len(names)):
                raise error(f"{where}: garbled variable line '{line}'")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise error(f"{where}: expected real values, flags are {fields.get('Flags')!r}")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise error(f"{where}: no variable or point count") from None
    if count != len(names) or count == 0:
        raise error(f"{where}: {len(names)} variables listed against a count of {count}")
    return names, points


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale letter (5.40627k, 2meg, 1e-6); None when the text is not one."""
    match = re.fullmatch(NUMBER + r"(meg|[afpnumkgt])?", text.strip(), re.IGNORECASE)
    if not match:
        return None
    return float(match.group(1)) * SCALES[match.group(2).lower()] if match.group(2) else float(match.group(1))


def figure(output, name):
    """The value printed as 'name = number'; a missing or garbled one is an error."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not matches:
        raise SpiceError(f"ngspice printed no {name}")
    text = matches[-1]
    if not re.fullmatch(NUMBER, text):
        raise SpiceError(f"{name} = {text} is not a number")
    return float(text)

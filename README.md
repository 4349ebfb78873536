# Milcos

Milcos designs `pierce_xo`, a 25 MHz Pierce crystal oscillator on sky130 at 1.8 V, and `milcos`, the Python tool that sizes it for a given crystal. The oscillator is the reference clock of a lidar receiver's ring-VCO PLL. An nfet_01v8 core amplifies from XIN to XOUT, a pfet_01v8 mirror feeds it, a res_high_po resistor biases the core's gate from its drain, and two cap_mim_m3_1 arrays load the crystal pins. A PTAT bias built on pnp_05v5 devices sets the core current, and EN turns it on. The mirror's gate reaches the core's pfet source through a quiet-bias filter (res_xhigh_po and a pfet MOS capacitor with MiM over it, a pole near 80 Hz), which a switch bypasses until the PTAT's READY rises a fixed delay after its start-up detector releases. The crystal sits off chip between XIN and XOUT. The amplitude regulator and the clock buffer are not built yet (see `signoff/pending`).

Every size lives in `design/pierce_xo.toml`, and the design crystal in `design/crystal.toml`. Python generators read them and write the schematic netlists (hdl21 with sky130-hdl21) and the layouts (Magic Tcl, run in batch Magic with the PDK's magicrc) into `build/`. The timing deck and the stability bench read the crystal from `design/crystal.toml`. The `nr` and `core_op` decks carry its values as `.param` defaults, because sign-off runs `nr` as it stands, and the tests fail when those defaults differ from the file.

## Commands

| Command | What it does |
|---|---|
| `make` | sets up the virtual environment, builds every netlist, layout and gm/ID table from the design point for the built-in design crystal, prints the open items, runs the layout checker and runs sign-off |
| `make test` | the same build, then the tests, the layout checker and sign-off; CI runs this through `.ci/run` |

Other targets run the studies behind the documents: `make timing` times a crystal transient on the extracted core (the simulation budget), `make core-op` prints the core's operating points at three corners (the core notes), `make headroom` prints the block's stacks at slow_low_cold and `make ptat-op` the PTAT's start-up node and kick current at every corner (the PTAT notes), `make proof` compares the tool with ngspice on two crystals, on the core and on the extracted block (the negative-resistance notes) and `make review-flicker` runs the check behind design-review finding 13. `make mismatch-spread` runs the `nr` bench in 30 mismatch samples at slow_low_cold on our merged extraction and on Magic's per-finger netlist, and fails if their sigmas differ by more than 10 % (design-review finding 23). With 30 samples each sigma scatters by about 13 %, so the comparison takes `SAMPLES=600` (about ten minutes on 8 cores) to decide. `make mc-osc` runs the `osc` bench in 30 mismatch samples at slow_low_cold (`CORNER=` and `SAMPLES=` change them) and writes the table of the osc notes. `make isf` runs `milcos isf` at the typical corner (`ISF_CORNER=` changes it, and `ISF_TAIL=18e-6` lengthens the record for the corners whose bias loop is slower) for the ISF notes. `make quiet` runs `milcos quiet` at every corner: the core current's settling after EN rises and after a 10 us supply ramp with EN tied high, its stop after EN falls, and the quiet-bias filter's leakage and the step at its switch's opening, written to `doc/quiet_bias_corners.rst` for the quiet-bias notes. `make isf-shared` measures the typical corner's ISF on the extracted block and saves it as the shared ISF (`build/isf/shared/isf.npz`), which `make`, `make test` and `make mc-osc` build first, because every run of the `osc` bench scales it. `make isf-shared-check` runs the `osc` bench through `signoff sim` with each run's own ISF as well, at slow_low_cold, slow_high_cold and fast_high_hot and in 5 samples at the typical corner, and writes `doc/isf_shared.rst`; it exits 2 where the shared form lies more than 0.5 dB from the full ISF. `make osc-long CORNER=NAME` runs the `osc` bench, then its last pass's deck for 1 ms from presets 20 % below and above its final one, compares the steady figures and writes `doc/osc_long_NAME.rst`; it exits 2 where a figure differs by more than the bench's 0.5 % settling limit. `make isf-check` compares the ISF with transient noise from 0.5 to 5 MHz and with the frequency shift of DC currents, and `make isf-long` compares it with four 5 ms records of transient noise inside the design crystal's 1/f^2 region and writes `doc/isf_long.rst` (about 100 million time points, an hour and a half on 5 cores; `JOBS=` sets the runs side by side).

The tool itself is the `milcos` command in the virtual environment:

| Command | What it does |
|---|---|
| `milcos netlist`, `milcos layout`, `milcos extract` | schematic netlists, Magic layouts and our own extraction with merged fingers, all into `build/` |
| `milcos tables [--jobs N]` | gm/ID tables of nfet_01v8 and pfet_01v8 at every process and temperature of the specification's corners, N ngspice runs at a time |
| `milcos predict [--crystal FILE] [--corner NAME] [--extracted DIR] [--plot FILE]` | the core as the block biases it (the PTAT's current at the corner, the extracted pin wiring), its gm_crit, gm and negative-resistance curve, and the load against the crystal's CL, as a table and a plot |
| `milcos proof [--crystal FILE]... [--extracted DIR] [--jobs N]` | the tool's gm and -Re(Z) against the `nr` bench in ngspice, run with the kit's ngspice init as sign-off runs it, on the core's schematic and on the extracted block, for the crystals given or the design and a second one |
| `milcos spread [--config FILE] [--samples N] [--jobs N]` | the mismatch spread of `nr.gain_margin` and `nr.idd_ua` on the merged extraction and on Magic's own netlist, through `signoff sim` on a configuration inside the repository |
| `milcos ptat-op [--corner NAME] [--samples N] [--budget CORNER]` | the PTAT's start-up node, kick current and branch current at every corner or in mismatch samples, or each device's share of the supply current's mismatch |
| `milcos models CORNER`, `milcos models PROCESS TEMP [--res R --cap C]` | the model lines of a corner of the limits file, or of a process and a temperature from -40 to 150 C, for a deck |
| `milcos timing [--extracted DIR] [--report FILE]` | the time-point rate of a crystal transient on the extracted core |
| `milcos mc-osc [--corner NAME] [--samples N] [--jobs N] [--table FILE]` | the `osc` bench in mismatch samples at one corner through `signoff sim`, written as a table into the osc notes |
| `milcos isf [--corner NAME] [--crystal FILE] [--jobs N] [--tail S] [--plot FILE] [--shared]` | the block settled as the `osc` bench settles it, then charge injected at 32 phases at XIN and XOUT in N sessions side by side, and the noise bench: the ISF of both pins as a table and a plot, the phase noise at XOUT from 100 Hz to 10 MHz, its contributors at 1 kHz and 1 MHz, and the figures `pn_xout_1k` and `pn_xout_1m`; with `--shared` (typical corner only) the ISF is also saved as the shared one, with the digest of the extraction it was measured on |
| `milcos isf-shared-check [--corner NAME]... [--samples N] [--jobs N] [--report FILE]` | the `osc` bench through `signoff sim` with `--full-isf`, at the extreme corners and in samples at the typical corner: the shared form's phase noise against each run's own ISF; exits 2 beyond 0.5 dB |
| `milcos osc-long [--corner NAME] [--crystal FILE] [--jobs N] [--report FILE]` | the `osc` bench, then its last pass's deck for 1 ms from presets 20 % either side with the filtered gate held throughout, and the steady figures compared; exits 2 beyond 0.5 % |
| `milcos isf-check [--crystal FILE] [--band LOW HIGH] [--record S] [--seeds N] [--dc] [--isf FILE] [--report FILE] [--jobs N]` | the ISF's phase noise at XOUT against transient runs with white noise played into XOUT from a file, over a band of offsets, and with `--dc` the ISF's mean against the frequency shift of DC currents into XIN and XOUT; exits 2 when a comparison misses its limit (2 dB, 20 %) |
| `milcos quiet [--corner NAME]... [--jobs N] [--extracted DIR] [--table FILE]` | the quiet-bias filter's start-up, shut-down, leakage and switch step on the extracted block, each corner's core current read through a sweep of the filtered gate; exits 2 when a corner misses its limit (90 % within 50 us, stopped within 5 us, under 2 %) |
| `milcos check-layout` | the layout checker: matched groups share their centroid, matched rows end in dummies, and a closed p+ tap ring encloses the core's nfets, the PTAT's input pair, diode and sink, and the quiet-bias filter's two nfets |

A command that fails prints a line starting with `milcos:` and exits with 2. So do `milcos check-layout` when any check fails, `milcos quiet` when a corner misses, `milcos proof` when a point lies outside its tolerance and `milcos spread` when the two spreads differ by more than theirs. `milcos tables` runs ngspice on the PDK's models once before it replaces anything, so a missing PDK or ngspice leaves the old tables in place.

Arguments are checked before the first simulation starts: counts and jobs must be whole numbers, records, tails and densities finite and above zero, and a file that a command writes at its end must have a folder to go in. `--jobs` takes the number of runs side by side, and 0 (the default) means every core. A folder named with `--extracted` must exist. Where none is named, `milcos predict` and `milcos proof` read `build/extracted_merged`, and `milcos predict` falls back to the schematic without pin wiring when that holds no extraction, which its `bias` line says.

A crystal file is refused when its values contradict each other: Cm must lie below C0, and CL above half of `c_pin`, the load of the two pins in series before the block adds its own. `milcos predict` also refuses a crystal whose CL no load array could give at its frequency, from none to the largest that the design keys allow (a 100 kHz crystal on the design point is one). Where an array could give it but the design point's does not, the prediction is printed with a warning once the load is more than 10 % off CL, because resizing the arrays is the designer's answer there.

## Sign-off

The project needs the machine's sign-off command, `signoff`. `make` and `make test` run `signoff run signoff/pierce_xo.toml` whole, which checks DRC, LVS and extraction of every cell and holds each figure against the specification's limits (`signoff/pierce_xo.limits.toml`, a copy of the locked file). The benches are `nr` (gain margin and rest current at the DC operating point, with the start-up check), `stability` (phase margin of the PTAT loop, broken at its amplifier's output) and `osc` (the block in steady oscillation, settled pass by pass from the tool's amplitude, with the filtered gate held at its operating-point level until READY opens the filter's switch, for the supply current, the swing and the frequency, and the phase noise at XOUT by the ISF method, from the typical corner's shared ISF scaled to each run's own amplitude, carrier and envelope time constant and combined with that run's own waveforms and noise sources). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is printed before every run.

Sign-off passes a negative `idd_ua` against the lone max of the supply-current rows, although its own help says such a figure fails (`milcos:tool:negative_max` in `signoff/pending`). Both benches therefore print no `idd_ua` when the supply current is zero or less, and print a line starting `no idd_ua:` with the current instead, so that the rows fail for want of a value. `tests/test_supply_current.py` runs both on stand-in blocks that drive current back into VDD.

## Requirements

| Tool | Use |
|---|---|
| `signoff` | DRC, LVS, extraction and the specification's rows |
| ngspice 45 | every simulation, on sky130A's combined model library |
| Magic, Netgen, KLayout | layout, extraction and the checks that `signoff` runs |
| Python 3.11 | the `milcos` package in `.venv`, with hdl21 7.0.0, sky130-hdl21 7.0.0, numpy, scipy, optuna, matplotlib and pytest at the versions pinned in `pyproject.toml` |

`PDK_ROOT` must point at the folder that holds sky130A. Every Python package named in the statement of work is served by PyPI here, so no substitute is used.

## Layout of the repository

| Path | Holds |
|---|---|
| `milcos/` | the tool and the schematic and layout generators, in the sub-packages below |
| `design/` | the design point and the design crystal |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | design notes, the design-review table and the budget |
| `tests/` | pytest tests, with their input files in `cases/`, the planted faults of sign-off in `faults/`, and in `mutations/` one-line bugs of the tool that `test_mutations.py` plants in a copy, where each must fail the tests named for it |

### The `milcos` package

The modules are grouped by role into floors. A module imports only from its own floor or the ones below it, and no two modules import each other, even round a longer circle. `tests/test_floors.py` reads every module's imports, those inside functions too, and fails on an import from a higher floor, on a circle and on a module that stands on no floor. A module added later (the regulator's, the buffer's, `startup`, `psrr`, `size`, `lidar`) takes the floor of its role.

| Floor | Modules | Role |
|---|---|---|
| 0 | `design`, `schematic` | the design point and crystal files, and the schematic generators |
| 1 | `sim/`: `spice`, `corners`, `envelope`, `timing`, `steady` | ngspice runs and the kit's models, the specification's corners, cycles and envelopes of a record, the simulation budget, and the osc bench's pass-by-pass settling with the filtered gate's hold |
| 2 | `model/`: `tables`, `negres`, `predict`, `amplitude`, `block`, `ptat`, `proof` | the tool: gm/ID tables, the negative-resistance model, the operating point and steady amplitude, the PTAT's current and the pin wiring, and the proof against ngspice |
| 2 | `layout/` | the layout generators, our extraction and the layout checker |
| 3 | `noise/`: `isf`, `isfbench`, `phasenoise`, `sources`, `isfcheck`, `shared` | the ISF sessions, the noise sources and L(f), the checks of the ISF, and the shared ISF scaled to a run |
| 4 | `bench/`: `osc`, `stability`, `spread`, `quiet`, `osclong`, `isfshared` | the benches that sign-off runs as commands (`python -m milcos.bench.osc`, `python -m milcos.bench.stability`) and the studies run through make |
| 5 | `cli` | the `milcos` command |

Imports stay at the top of a module. Two are kept inside functions: `schematic` in `milcos netlist`, because hdl21 takes about 1.5 s to import, and matplotlib in the plots, whose backend must be chosen before pyplot is imported.

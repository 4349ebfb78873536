# Build every netlist and layout from the design point, then sign off.

PYTHON ?= python3
VENV := .venv
MILCOS := $(VENV)/bin/python -m milcos.cli
CONFIG := signoff/pierce_xo.toml

.PHONY: all setup netlists layouts tables build check-layout signoff test timing core-op ptat-op proof review-flicker headroom mismatch-spread mc-osc isf isf-check isf-long isf-shared isf-shared-check quiet osc-long pending clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

setup: $(VENV)/.installed

netlists: setup
	$(MILCOS) netlist

layouts: setup
	$(MILCOS) layout
	$(MILCOS) extract

tables: setup
	$(MILCOS) tables

build: netlists layouts tables

# centroids, end dummies and the p+ ring of every cell in signoff/layout_checks.toml
check-layout: layouts
	$(MILCOS) check-layout

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: build pending isf-shared
	$(MILCOS) check-layout
	signoff run $(CONFIG)

test: build pending isf-shared
	$(VENV)/bin/pytest -q --durations=15
	$(MILCOS) check-layout
	signoff run $(CONFIG)

# tool against ngspice on two crystals, core and extracted block, for the negative-resistance notes
proof: netlists layouts tables
	$(MILCOS) proof

# crystal transient on the extracted core, ours and Magic's unmerged one, for the simulation budget
timing: build
	$(MILCOS) extract --unmerged
	$(MILCOS) timing --report build/timing/merged.txt
	$(MILCOS) timing --extracted build/extracted_unmerged --report build/timing/unmerged.txt

# core operating points at the corners that bound the PTAT current (process temp vdd reference current)
OP_CORNERS := ss:-20:1.62:13.75u tt:27:1.8:20u ff:125:1.98:27u
core-op: netlists
	@mkdir -p build/core_op
	@for corner in $(OP_CORNERS); do \
	    set -- $$(echo $$corner | tr ':' ' '); \
	    mkdir -p build/core_op/$$1; \
	    $(MILCOS) models $$1 $$2 > build/core_op/$$1/models.sp || exit 1; \
	    sed -e "s/{vdd}/$$3/g" -e "s/{iref}/$$4/" -e "s#../netlist/#../../netlist/#" benches/core_op.sp > build/core_op/$$1/core_op.sp; \
	    echo "== $$1 $$2 C $$3 V, reference $$4"; \
	    (cd build/core_op/$$1 && ngspice -b core_op.sp 2>&1) | grep -E '^(vgs|vsg_mirror|idd_ua|feedback_kohm|load_cap_pf|@m)' || exit 1; \
	done

# the PTAT's start-up node and kick current at every corner, on the schematic, for the PTAT notes
ptat-op: netlists
	$(MILCOS) ptat-op

# design-review finding 13: inverter flicker referred to a CLKOUT edge
review-flicker: setup
	@mkdir -p build/review
	$(MILCOS) models tt 27 > build/review/models.sp
	cp benches/review_buffer_flicker.sp build/review/buffer_flicker.sp
	cd build/review && ngspice -b buffer_flicker.sp 2>&1 | grep -E '^(gm_total_ms|noise_|pn_1k_dbc)'

# stack headroom of the whole block at slow_low_cold, for the PTAT notes
headroom: netlists
	@mkdir -p build/headroom/slow_low_cold
	$(MILCOS) models ss -20 --res high --cap high > build/headroom/slow_low_cold/models.sp
	sed -e "s/{vdd}/1.62/g" benches/headroom.sp > build/headroom/slow_low_cold/headroom.sp
	cd build/headroom/slow_low_cold && ngspice -b headroom.sp 2>&1 | grep -E '^[a-z_@].* = '

# nr mismatch on our merged extraction against Magic's per-finger netlist (design-review finding 23)
SAMPLES ?= 30
mismatch-spread: netlists layouts
	$(MILCOS) spread --config $(CONFIG) --corner slow_low_cold --samples $(SAMPLES)

# the osc bench in mismatch samples at one corner, for the osc notes
CORNER ?= slow_low_cold
mc-osc: netlists layouts tables isf-shared
	$(MILCOS) mc-osc --corner $(CORNER) --samples $(SAMPLES)

# the osc bench against its last pass run for 1 ms from presets 20 % either side, for the osc notes
osc-long: netlists layouts tables
	$(MILCOS) osc-long --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

# start-up, shut-down, leakage and switch step of the quiet-bias filter at every corner, for the quiet-bias notes
quiet: netlists layouts
	$(MILCOS) quiet $(if $(JOBS),--jobs $(JOBS))

# the typical corner's ISF, in two sessions as the osc bench fits it, which every osc run scales to its own
# amplitude, carrier and time constant; sign-off's osc bench refuses it when the extraction has changed since
isf-shared: netlists layouts tables
	$(MILCOS) isf --corner typical --jobs 2 --shared

# the shared ISF against full ISFs at the three extreme corners and in 5 samples, for the ISF notes
isf-shared-check: isf-shared
	$(MILCOS) isf-shared-check $(if $(JOBS),--jobs $(JOBS))

# the ISF at XIN and XOUT and the phase noise at XOUT on the extracted block, for the ISF notes
isf: netlists layouts tables
	$(MILCOS) isf --corner $(or $(ISF_CORNER),typical) $(if $(ISF_TAIL),--tail $(ISF_TAIL))

# the ISF's phase noise at 0.5 to 2 MHz against transient noise, and its mean against DC currents at both pins
isf-check: netlists layouts tables
	$(MILCOS) isf-check --dc $(if $(JOBS),--jobs $(JOBS))

# the same comparison inside the design crystal's 1/f^2 region: four 5 ms records, about 100 million time
# points, for the ISF notes
isf-long: netlists layouts tables
	$(MILCOS) isf-check --record 5e-3 --seeds 4 --band 650 2250 --report doc/isf_long.rst $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build

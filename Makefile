# ============================================================================
# Makefile                 views, tests and sign-off of pitchbank
# ============================================================================

CARGO     ?= cargo
SIGNOFF   ?= signoff
PYTHON3   ?= python3
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
PITCHBANK := target/release/pitchbank
PRIM      := build/prim
SOURCES   := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all views lef test signoff check-structure fault-nref-long trip-sweep probes sizing venv clean

all: views

$(PITCHBANK): $(SOURCES)
	$(CARGO) build --release --locked

# ------------------------------------------------------------------ views --
# Default sizes, then the small and large ends of each range, then the
# sensor from its sizing file.
views: $(PITCHBANK)
	rm -rf $(PRIM)
	$(PITCHBANK) prim inverter --wn 1.0 --wp 2.0 --l 0.13 --fingers 2 --out $(PRIM)
	$(PITCHBANK) prim inverter --wn 0.3 --wp 0.3 --l 0.13 --fingers 1 --out $(PRIM)
	$(PITCHBANK) prim inverter --wn 160 --wp 160 --l 10 --fingers 16 --out $(PRIM)
	$(PITCHBANK) prim tgate --w 2.0 --l 0.13 --fingers 4 --out $(PRIM)
	$(PITCHBANK) prim tgate --w 0.3 --l 0.13 --fingers 1 --out $(PRIM)
	$(PITCHBANK) prim tgate --w 160 --l 10 --fingers 16 --out $(PRIM)
	$(PITCHBANK) prim divider --wp 0.3 --lp 0.4 --series 2 --wn 1.0 --ln 4.0 --fingers 1 --out $(PRIM)
	$(PITCHBANK) prim divider --wp 0.3 --lp 0.4 --series 2 --wn 1.0 --ln 40 --fingers 1 --out $(PRIM)
	$(PITCHBANK) prim guardring --width 10 --height 10 --tie substrate --out $(PRIM)
	$(PITCHBANK) block sensor --edge falling --trip 0.4 --out $(PRIM)

# Renews the committed LEF views after a drawing change.
lef: views
	rm -f lef/*.lef
	cp $(PRIM)/*.lef lef/

# ---------------------------------------------------------- test, signoff --
test: views venv
	$(CARGO) test --locked
	$(PYTHON) -m pytest -q sizing/tests
	$(PYTHON) -m pytest -q checks/tests
	$(SIGNOFF) run signoff/pitchbank.toml

signoff: views
	$(SIGNOFF) run signoff/pitchbank.toml

# -------------------------------------------------------------- structure --
# Guard ring of the falling sensor, as last drawn into build/prim.
check-structure: venv
	$(PYTHON) checks/structure.py guard --gds $(PRIM)/sensor_fall.gds --cell sensor_fall

# ----------------------------------------------------------------- faults --
# nref_long is out of reach of spec:discharge_trip (signoff/pending), so it
# runs here, outside CI: the patched sensor in a copy of the tree, through
# the discharge bench at ff, where its trip comes closest to 0.50 V.
FAULT_COPY := build/fault_nref_long

fault-nref-long: venv
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/nref_long.patch
	cd $(FAULT_COPY) && $(MAKE) views
	cd $(FAULT_COPY) && $(SIGNOFF) sim signoff/pitchbank.toml discharge --corner ff | grep '^row discharge_trip'

# ------------------------------------------------------------- trip sweep --
# Slow-ramp trip of the extracted sensor against its bench trip, a study
# outside CI; writes doc/trip_sweep_falling.rst.
trip-sweep: views venv
	$(SIGNOFF) extract signoff/pitchbank.toml sensor_fall
	$(PYTHON) -m sizing.trip_sweep --edge falling --workers 6

# ----------------------------------------------------------------- sizing --
# Python for the sizing study and its tests, in its own environment.
venv: $(PYTHON)

$(PYTHON): sizing/requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r sizing/requirements.txt
	touch $(PYTHON)

# Search tables, search with its ngspice shortlist, switches, the committed
# design tables, the transistor-level confirmation and the report tables:
# about 10 minutes on 6 workers. The files they write are committed.
sizing: venv
	$(PYTHON) -m sizing.optables --set search --workers 6
	$(PYTHON) -m sizing.search --workers 6
	$(PYTHON) -m sizing.switches
	$(PYTHON) -m sizing.optables --set design --workers 6
	$(PYTHON) -m sizing.confirm --workers 6
	$(PYTHON) -m sizing.report

# ----------------------------------------------------------------- probes --
# Device probes behind figures quoted in the design review.
probes:
	mkdir -p build/probes
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probes/
	cd build/probes && PDK=ihp-sg13g2 ngspice -b ../../sizing/probes/off_leakage.sp | grep na_per_um
	cd build/probes && PDK=ihp-sg13g2 ngspice -b ../../sizing/probes/stack.sp | grep stack_over

clean:
	rm -rf build target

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

.PHONY: all views lef test signoff probes sizing venv clean

all: views

$(PITCHBANK): $(SOURCES)
	$(CARGO) build --release --locked

# ------------------------------------------------------------------ views --
# Default sizes, then the small and large ends of each range.
views: $(PITCHBANK)
	rm -rf $(PRIM)
	$(PITCHBANK) prim inverter --wn 1.0 --wp 2.0 --l 0.13 --fingers 2 --out $(PRIM)
	$(PITCHBANK) prim inverter --wn 0.3 --wp 0.3 --l 0.13 --fingers 1 --out $(PRIM)
	$(PITCHBANK) prim inverter --wn 160 --wp 160 --l 10 --fingers 16 --out $(PRIM)
	$(PITCHBANK) prim tgate --w 2.0 --l 0.13 --fingers 4 --out $(PRIM)
	$(PITCHBANK) prim tgate --w 0.3 --l 0.13 --fingers 1 --out $(PRIM)
	$(PITCHBANK) prim tgate --w 160 --l 10 --fingers 16 --out $(PRIM)

# Renews the committed LEF views after a drawing change.
lef: views
	rm -f lef/*.lef
	cp $(PRIM)/*.lef lef/

# ---------------------------------------------------------- test, signoff --
test: views venv
	$(CARGO) test --locked
	$(PYTHON) -m pytest -q sizing/tests
	$(SIGNOFF) run signoff/pitchbank.toml

signoff: views
	$(SIGNOFF) run signoff/pitchbank.toml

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

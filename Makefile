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
BANK_GRID := capgrid_r18_c14_d1_s14p38
SOURCES   := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

# Sizing file of the switch block; a candidate file can be named instead.
SWITCH_SIZING ?= sizing/switches.toml

.PHONY: all views lef test signoff check-structure check-capacitance check-antenna trip-sweep probes sizing venv clean

all: views

$(PITCHBANK): $(SOURCES)
	$(CARGO) build --release --locked

# ------------------------------------------------------------------ views --
# Default sizes, then the small and large ends of each range, both sensors
# and the switch block from their sizing files, the bank's cap grid with
# the smallest grid, and the tile.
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
	$(PITCHBANK) block sensor --edge rising --reset yes --trip 1.0 --out $(PRIM)
	$(PITCHBANK) block switches --sizing $(SWITCH_SIZING) --out $(PRIM)
	$(PITCHBANK) prim capgrid --unit cap_cmim --rows 18 --cols 14 --dummies 1 --unit-um 14.38 --out $(PRIM)
	$(PITCHBANK) prim capgrid --unit cap_cmim --rows 3 --cols 3 --dummies 1 --unit-um 1.145 --caps Cap --out $(PRIM)
	$(PITCHBANK) block bank --subcaps 3 --unit-pf 20 --out $(PRIM)

# Renews the committed LEF views after a drawing change.
lef: views
	rm -f lef/*.lef
	cp $(PRIM)/*.lef lef/

# ---------------------------------------------------------- test, signoff --
test: views venv
	$(CARGO) test --locked
	$(PYTHON) -m pytest -q sizing/tests
	$(PYTHON) -m pytest -q checks/tests
	$(MAKE) check-structure check-capacitance check-antenna
	$(SIGNOFF) run signoff/pitchbank.toml

signoff: views
	$(SIGNOFF) run signoff/pitchbank.toml

# ----------------------------------------------------------------- checks --
# Guard rings of both sensors and dummy rings of the charge divider and of
# the bank grid, as last drawn into build/prim, and the bank grid's
# extracted capacitance against 64 units of 14.38 um for each capacitor.
# The divider holds 24 + 25 active units and the bank grid 16 x 12.
DIVIDER_ACTIVE := 49
BANK_ACTIVE    := 192

check-structure: venv
	$(PYTHON) checks/structure.py guard --gds $(PRIM)/sensor_fall.gds --cell sensor_fall
	$(PYTHON) checks/structure.py guard --gds $(PRIM)/sensor_rise.gds --cell sensor_rise
	$(PYTHON) checks/structure.py dummy --gds $(PRIM)/sensor_rise.gds --cell sensor_rise --expect-active $(DIVIDER_ACTIVE)
	$(PYTHON) checks/structure.py dummy --gds $(PRIM)/$(BANK_GRID).gds --cell $(BANK_GRID) --expect-active $(BANK_ACTIVE)

check-capacitance: venv
	$(SIGNOFF) extract signoff/pitchbank.toml $(BANK_GRID)
	$(PYTHON) checks/capacitance.py --netlist build/extracted/$(BANK_GRID).spice --cell $(BANK_GRID) \
	    --unit-um 14.38 --caps CapA:64,CapB1:64,CapB2:64

# ---------------------------------------------------------------- antenna --
# The kit's antenna deck on every cell in build/prim, as last drawn. The
# cells named here must be among them.
ANTENNA_CELLS := sensor_fall sensor_rise $(BANK_GRID) switches cbank

check-antenna: venv
	$(PYTHON) checks/antenna.py cells $(PRIM) --expect $(ANTENNA_CELLS)
# ------------------------------------------------------------ GDS figures --
# GDS size and write time of the bank grid, flattened and with its units
# placed by reference, and the size of the kit's cmim PCell placed by
# reference on the same grid, in one run into build/figures.
.PHONY: gds-figures
gds-figures: venv
	$(CARGO) run --release --locked --example grid_gds -- build/figures 100
	$(PYTHON) checks/cmim_array.py --rows 18 --columns 14 --side 14.38 --pitch 14.98 \
	    --out build/figures/cmim_array.gds

# ------------------------------------------------------------- trip sweep --
# Slow-ramp trip of each sensor against its bench trips, tabled from the
# values of the last sign-off run into doc/trip_sweep_falling.rst and
# doc/trip_sweep_rising.rst.
trip-sweep: venv
	$(PYTHON) -m sizing.trip_sweep --edge falling
	$(PYTHON) -m sizing.trip_sweep --edge rising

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
# Device probes behind figures quoted in the design review, and the set
# edge of sensor_fall as last drawn.
probes: views
	mkdir -p build/probes
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/probes/
	cd build/probes && PDK=ihp-sg13g2 ngspice -b ../../sizing/probes/off_leakage.sp | grep na_per_um
	cd build/probes && PDK=ihp-sg13g2 ngspice -b ../../sizing/probes/stack.sp | grep stack_over
	for point in "tt 27" "ss -40" "ss 85" "ff -40" "ff 85"; do \
	  set -- $$point; \
	  sed -e "s/mos_tt/mos_$$1/" -e "s/^.temp 27/.temp $$2/" sizing/probes/clamp.sp > build/probes/clamp_$$1_$$2.sp; \
	  (cd build/probes && PDK=ihp-sg13g2 ngspice -b clamp_$$1_$$2.sp | grep "^clamp" | sed "s/^/$$1 $$2 C: /") || exit 1; \
	done
	for point in "tt 27" "ss -40" "ss 85" "ff -40" "ff 85"; do \
	  set -- $$point; \
	  sed -e "s/mos_tt/mos_$$1/" -e "s/^.temp 27/.temp $$2/" sizing/probes/set_edge.sp > build/probes/set_edge_$$1_$$2.sp; \
	  (cd build/probes && PDK=ihp-sg13g2 ngspice -b set_edge_$$1_$$2.sp | grep "^set_edge" | sed "s/^/$$1 $$2 C: /") || exit 1; \
	done

clean:
	rm -rf build target

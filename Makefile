SHELL := bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/giasplitsar.toml
SIM := signoff sim $(CONFIG)
# Outside CI: two more corners and the long benches. Two cores, so that at most two ngspice run.
LONG := signoff sim bench/long_runs.toml -j 2
CROSSING_BENCHES := comparator switches dacstep droop edges codes

.PHONY: all python logic cdac mag plot typ corners dacstep supply model trimsearch droop draws switches edges comparator flow crossings sine test signoff layout datasheet clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

all: logic cdac mag

# The benches and tests import numpy, matplotlib and pytest, which a new machine may lack.
python:
	@python3 -c "import numpy, matplotlib, pytest" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest

logic:
	bash flow/build_logic.sh

cdac:
	python3 circuit/make_cdac_array.py
	git diff --exit-code circuit/cdac_array.spice

# LAYOUT
mag:
	rm -f build/layout/cdac_array.mag
	$(MAGIC) layout/cdac_array.tcl
	test -s build/layout/cdac_array.mag

layout: mag python
	signoff run signoff/cdac_array.toml
	$(SIM) dacstep --corner tt

plot: mag
	$(PYTHON_EXE) layout/plot_cdac_array.py

# CONVERTER ON TRANSISTORS
typ: logic python
	$(SIM) codes --corner tt

corners: logic python
	$(SIM) codes --corner ss_cold
	$(SIM) codes --corner ff_hot

dacstep: python
	$(SIM) dacstep --corner tt

supply: logic python
	$(SIM) supply --corner tt

# MODEL, 20 MISMATCH SEEDS AT EVERY CORNER
model: python
	$(SIM) model

trimsearch: python
	$(SIM) trimsearch

droop:
	$(LONG) droop --corner ff_hot --out build/droop/ff_hot
	$(LONG) droop --corner ff_hot --at vdd=1.62 --out build/droop/ff_hot_1v62

# What each block's own mismatch draw moves in the model and trimsearch figures, two samples at tt
# and ff_hot; recorded in doc/design_notes.md (CI time)
draws: python
	$(LONG) draws --out build/draws

# BLOCK BENCHES
switches:
	$(SIM) switches --corner ss_cold --at vdd=1.62,1.98
	$(SIM) switches --corner ff_hot --at vdd=1.62,1.98

edges:
	$(SIM) edges --corner ss_cold
	$(SIM) edges --corner ff_hot --at vdd=1.62

comparator:
	$(SIM) comparator --corner tt
	$(SIM) comparator_noise --corner tt

flow:
	bash flow/run_flow.sh

# OUTSIDE CI
# Each crossing keeps its printed figures in build/crossings/NAME.txt for doc/crossings.md.
crossings: logic
	mkdir -p build/crossings
	$(LONG) $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.98 --out build/crossings/ss_cold_1v98 | tee build/crossings/ss_cold_1v98.txt
	$(LONG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --out build/crossings/ff_hot_1v62 | tee build/crossings/ff_hot_1v62.txt
	$(LONG) $(CROSSING_BENCHES) --corner tt --at temp=125 --at vdd=1.62 --out build/crossings/tt_125c_1v62 | tee build/crossings/tt_125c_1v62.txt
	$(LONG) $(CROSSING_BENCHES) --corner ss_rlow --out build/crossings/ss_rlow | tee build/crossings/ss_rlow.txt
	$(LONG) $(CROSSING_BENCHES) --corner ff_rhigh --out build/crossings/ff_rhigh | tee build/crossings/ff_rhigh.txt

# About an hour and a half a corner. The figures go to build/sine/CORNER.txt for doc/sine.md.
sine: logic
	mkdir -p build/sine
	$(LONG) sine --corner tt --out build/sine/tt | tee build/sine/tt.txt
	$(LONG) sine --corner ss_cold --out build/sine/ss_cold | tee build/sine/ss_cold.txt
	$(LONG) sine --corner ff_hot --out build/sine/ff_hot | tee build/sine/ff_hot.txt

# TESTS AND SIGN-OFF
test: logic python
	python3 -m pytest -q

signoff: logic python
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# NOT BUILT YET
datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build

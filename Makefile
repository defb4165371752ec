CONFIG := signoff/giasplitsar.toml
SIM := signoff sim $(CONFIG)

.PHONY: all logic cdac typ corners dacstep supply model trimsearch switches edges comparator flow test signoff layout datasheet clean

all: logic cdac

logic:
	bash flow/build_logic.sh

cdac:
	python3 circuit/make_cdac_array.py
	git diff --exit-code circuit/cdac_array.spice

# CONVERTER ON TRANSISTORS
typ: logic
	$(SIM) codes --corner tt

corners: logic
	$(SIM) codes --corner ss_cold
	$(SIM) codes --corner ff_hot

dacstep:
	$(SIM) dacstep --corner tt

supply: logic
	$(SIM) supply --corner tt

# MODEL, 20 MISMATCH SEEDS AT EVERY CORNER
model:
	$(SIM) model

trimsearch:
	$(SIM) trimsearch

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

# TESTS AND SIGN-OFF
test: logic
	python3 -m pytest -q

signoff: logic
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# NOT BUILT YET
layout datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build

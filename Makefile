CONFIG := signoff/letsplit.toml
TYPICAL := dc psr loop buffer_loop tracking_loop loadstep startup bias_start supply operating_point

.PHONY: sim test unit netlists split crossings

sim:
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0
	signoff sim $(CONFIG) buffer_range --samples 0

test:
	signoff run $(CONFIG)
	python3 tests/run.py

unit:
	python3 tests/run.py

netlists:
	python3 scripts/gen_cout.py spice/ldo_cout.spice

split:
	python3 scripts/split_sweep.py

crossings:
	python3 scripts/corner_crossings.py

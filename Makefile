CONFIG := signoff/letsplit.toml
TYPICAL := dc psr loop buffer_loop tracking_loop buffer_range loadstep startup bias_start supply

.PHONY: sim test unit netlists

sim:
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0

test:
	signoff run $(CONFIG)
	python3 tests/run.py

unit:
	python3 tests/run.py

netlists:
	python3 scripts/gen_cout.py spice/ldo_cout.spice

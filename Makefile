CONFIG := signoff/letsplit.toml
TYPICAL := dc psr loop buffer_loop tracking_loop loadstep startup bias_start supply

.PHONY: sim test unit netlists layout op split crossings plots spectra

sim:
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0
	signoff sim $(CONFIG) buffer_range --samples 0

layout:
	python3 layout/core.py build/ldo_core.gds

test: layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	python3 tests/run.py

unit:
	python3 tests/run.py

netlists:
	python3 scripts/gen_cout.py spice/ldo_cout.spice

split:
	python3 scripts/split_sweep.py

crossings:
	python3 scripts/corner_crossings.py

plots: layout
	python3 scripts/plots.py

# the ripple runs on the model only; its parameters come from the model bench's block runs
spectra:
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/spectra_params
	python3 scripts/spectra.py

# operating points with the currents that the netlist comments quote; device probes need the schematic
op:
	mkdir -p build
	cp $(CONFIG) build/op.toml
	printf '\n[[bench]]\nname = "operating_point"\ndeck = "benches/operating_point.sp"\n' >> build/op.toml
	signoff sim build/op.toml operating_point --schematic --samples 0

CONFIG := signoff/letsplit.toml
TYPICAL := dc psr loop buffer_loop tracking_loop loadstep step_settle startup bias_start supply release step_after_release

.PHONY: sim test unit netlists layout op split crossings plots model-check spectra

sim:
	signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0
	signoff sim $(CONFIG) buffer_range --samples 0

layout:
	python3 layout/core.py build/ldo_core.gds

test: layout model-check
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	python3 tests/run.py

# the two loads run at once because Icarus needs about fourteen minutes for them; the bench's own exit
# status is left to scripts/model_check.py, which reads both logs and allows only the listed misses
MODEL_RUNS := build/model_check/spec/model
MODEL_BENCH := build/model_check/tb_model

model-check:
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_check
	iverilog -g2012 -I $(MODEL_RUNS)/tt_iload_0.01 -o $(MODEL_BENCH)_10ma.vvp model/ldo_model.sv model/tb_model.sv
	iverilog -g2012 -I $(MODEL_RUNS)/tt_iload_0.0001 -o $(MODEL_BENCH)_0.1ma.vvp model/ldo_model.sv model/tb_model.sv
	vvp -n $(MODEL_BENCH)_10ma.vvp > $(MODEL_BENCH)_10ma.log 2>&1 & \
	vvp -n $(MODEL_BENCH)_0.1ma.vvp > $(MODEL_BENCH)_0.1ma.log 2>&1; \
	wait
	cat $(MODEL_BENCH)_10ma.log $(MODEL_BENCH)_0.1ma.log
	python3 scripts/model_check.py 10ma=$(MODEL_BENCH)_10ma.log 0.1ma=$(MODEL_BENCH)_0.1ma.log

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

# operating points with the currents that the netlist comments quote, and the pass sections' currents after a load
# release; device probes need the schematic, so these benches stay out of signoff run
op:
	mkdir -p build
	cp $(CONFIG) build/op.toml
	printf '\n[[bench]]\nname = "operating_point"\ndeck = "benches/operating_point.sp"\n' >> build/op.toml
	printf '\n[[bench]]\nname = "release_probe"\ndeck = "benches/release_probe.sp"\n' >> build/op.toml
	signoff sim build/op.toml operating_point release_probe --schematic --samples 0

* ldo with a 0.1 to 10 mA load step at 1 us, 5 ns edge, for the step benches
.include load_circuit.inc
iload vout 0 pwl(0 0.1m 1u 0.1m 1.005u 10m)

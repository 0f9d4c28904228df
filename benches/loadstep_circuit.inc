* ldo with a 0.1 to 10 mA load step at 1 us, 5 ns edge, for the step benches
vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ren sup en 1k
iload vout 0 pwl(0 0.1m 1u 0.1m 1.005u 10m)

.nodeset v(vout)=1.4

* synthetic load release: 10 to 0.1 mA with a 5 ns edge into a slow series r-l feed and an output capacitor
.param vsource=1.4 rfeed=3 lfeed=10u cout=100n ibefore=10m iafter=0.1m tstep=1u tedge=5n

vsource source 0 {vsource}
rfeed source feed {rfeed}
lfeed feed vout {lfeed}
cout vout 0 {cout}
iload vout 0 pwl(0 {ibefore} {tstep} {ibefore} {tstep + tedge} {iafter})

.tran 1n 31u

.control
run
set settle_node = vout
set settle_edge = 1u
set settle_from = 6u
set settle_to = 31u
.endc

.include ../../benches/measure_settle.inc

.end

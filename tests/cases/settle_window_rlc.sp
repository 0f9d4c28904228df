* synthetic load step: 0.1 to 10 mA with a 5 ns edge into a slow series r-l feed and an output capacitor, read
* only over a window
.param vsource=1.4 rfeed=3 lfeed=10u cout=100n ibefore=0.1m iafter=10m tstep=1u tedge=5n

vsource source 0 {vsource}
rfeed source feed {rfeed}
lfeed feed rail {lfeed}
cout rail 0 {cout}
iload rail 0 pwl(0 {ibefore} {tstep} {ibefore} {tstep + tedge} {iafter})

.tran 1n 12u

.control
run
set settle_node = rail
set settle_from = 11u
set settle_to = 12u
.endc

.include ../../benches/measure_settle.inc

.end

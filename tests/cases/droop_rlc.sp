* synthetic load step: 0.1 to 10 mA with a 5 ns edge into a series r-l feed and an output capacitor
.param vsource=1.4 rfeed=5 lfeed=100n cout=1n ibefore=0.1m iafter=10m tstep=1u tedge=5n

vsource source 0 {vsource}
rfeed source feed {rfeed}
lfeed feed vout {lfeed}
cout vout 0 {cout}
iload vout 0 pwl(0 {ibefore} {tstep} {ibefore} {tstep + tedge} {iafter})

.tran 0.2n 4u

.control
run
set droop_from = 1u
set droop_to = 4u
.endc

.include ../../benches/measure_droop.inc

.end

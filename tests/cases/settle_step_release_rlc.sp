* synthetic release from a real step: 0.1 to 10 mA at 1 us and back to 0.1 mA 10 us later, 5 ns edges, into a
* series r-l feed and an output capacitor
.param vsource=1.4 rfeed=3 lfeed=1u cout=10n ibefore=0.1m iafter=10m tstep=1u tedge=5n gap=10u

vsource source 0 {vsource}
rfeed source feed {rfeed}
lfeed feed vout {lfeed}
cout vout 0 {cout}
iload vout 0 pwl(0 {ibefore} {tstep} {ibefore} {tstep + tedge} {iafter} {tstep + gap} {iafter} {tstep + gap + tedge} {ibefore})

.tran 1n 41u

.control
run
set settle_node = vout
set settle_edge = 11u
set settle_from = 12u
set settle_to = 41u
.endc

.include ../../benches/measure_settle.inc

.end

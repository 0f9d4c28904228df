* synthetic step after a release: 10 to 0.1 mA at 1 us and back to 10 mA gap later, 5 ns edges, into a series r-l
* feed and an output capacitor
.param vsource=1.4 rfeed=3 lfeed=10u cout=100n ibefore=10m iafter=0.1m tstep=1u tedge=5n gap=4.7u
.csparam gap={gap}

vsource source 0 {vsource}
rfeed source feed {rfeed}
lfeed feed vout {lfeed}
cout vout 0 {cout}
iload vout 0 pwl(0 {ibefore} {tstep} {ibefore} {tstep + tedge} {iafter} {tstep + gap} {iafter} {tstep + gap + tedge} {ibefore})

.tran 0.2n 10u

.control
run
let step_time = 1u + gap
let step_end = step_time + 2u
set droop_release = 1u
set droop_from = "$&step_time"
set droop_to = "$&step_end"
.endc

.include ../../benches/measure_droop.inc

.end

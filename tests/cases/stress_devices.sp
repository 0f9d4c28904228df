* synthetic device voltages: level-1 transistors on known terminal waveforms, one inside a subcircuit
* m1 peaks at 2.1 V from drain (1.7 V) to gate (-0.4 V) at 2 us; x1.m2 holds 1.2 V from drain to the rest
.model nsyn nmos level=1
.model psyn pmos level=1

.subckt held top
m2 top 0 0 0 nsyn w=1u l=1u
.ends held

vdrain drain 0 pwl(0 0.5 1u 0.5 2u 1.7 3u 0.5 4u 0.5)
vgate gate 0 pwl(0 0 1u 0 2u -0.4 3u 0 4u 0)
rgate gate 0 1meg
m1 drain gate 0 0 nsyn w=1u l=1u
vtop top 0 1.2
x1 top held

.control
tran 10n 4u
.endc

.include ../../benches/measure_stress.inc

.end

* ldo column-logic spikes: 2 mA for 10 ns at half height every 100 ns, 5 ns edges, on a 0.1 mA load
.include ../spice/ldo.spice

vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ren sup en 1k
iload vout 0 pulse(0.1m 2.1m 0 5n 5n 5n 100n)

.nodeset v(vout)=1.4
* the pattern is steady within 5 us at every corner, and a 0.2 ns step moved its spread by 0.02 mV
.tran 1n 12u

.control
* the load current is saved for the datasheet curve only
save v(vout) @iload[current]
run

* steady pattern
* both windows hold whole periods, so their means agree once the slow loop has settled
meas tran spike_mean_early avg v(vout) from=8u to=10u
meas tran spike_mean_late avg v(vout) from=10u to=12u
let spike_drift_mv = (spike_mean_late - spike_mean_early) * 1000
print spike_drift_mv
* an if on a missing vector takes its else branch with only a warning, so each error is raised there
if abs(spike_drift_mv) < 1
else
  echo "Error: VOUT has not reached a steady spike pattern"
end
if abs(spike_mean_late - 1.4) < 0.07
else
  echo "Error: VOUT under the spikes is not at the designed operating point"
end

* spread over the last 2 us
set settle_node = vout
set settle_from = 10u
set settle_to = 12u
.endc

.include measure_settle.inc

.control
* curve for the datasheet, the last microsecond on a 1 ns grid
set spike_plot = $curplot
setplot new
let time = 11u + vector(1001) * 1n
setscale time
let vout = interpolate({$spike_plot}.v(vout))
let iload = interpolate({$spike_plot}.@iload[current])
set wr_singlescale
set wr_vecnames
wrdata spikes.dat vout iload
setplot $spike_plot
.endc

* ldo load release: 10 to 0.1 mA with a 5 ns edge
.include ../spice/ldo.spice

vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ren sup en 1k
iload vout 0 pwl(0 10m 1u 10m 1.005u 0.1m)

.nodeset v(vout)=1.4
* 1 ns resolves the 5 ns edge, and a 0.2 ns step moved VOUT by at most 0.5 mV at five times the run time
.tran 1n 31u

.control
* the load current is saved for the datasheet curve only
save v(vout) @iload[current]
run
set settle_node = vout
set settle_edge = 1u
set settle_from = 6u
set settle_to = 31u
.endc

.include measure_settle.inc

.control
* a regulator parked away from 1.4 V would make every figure above meaningless
if abs(settle_reference - 1.4) > 0.07
  echo "Error: VOUT before the release is not at the designed operating point"
end

* vout 0.1, 1, 3, 10 and 30 us after the edge
meas tran vout_100n find v(vout) at=1.1u
meas tran vout_1u find v(vout) at=2u
meas tran vout_3u find v(vout) at=4u
meas tran vout_10u find v(vout) at=11u
meas tran vout_30u find v(vout) at=31u
.endc

.control
* curve for the datasheet, on a 10 ns grid to keep the file small
set release_plot = $curplot
setplot new
let time = vector(3101) * 10n
setscale time
let vout = interpolate({$release_plot}.v(vout))
let iload = interpolate({$release_plot}.@iload[current])
set wr_singlescale
set wr_vecnames
wrdata release.dat vout iload
setplot $release_plot
.endc

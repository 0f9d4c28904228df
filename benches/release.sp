* ldo load release: 0.1 to 10 mA at 1 us, then back to 0.1 mA 10 us later, 5 ns edges
.include ../spice/ldo.spice
.include load_circuit.inc

iload vout 0 pwl(0 0.1m 1u 0.1m 1.005u 10m 11u 10m 11.005u 0.1m)

* 1 ns resolves the 5 ns edge, and a 0.2 ns step moved VOUT by at most 0.5 mV at five times the run time
.tran 1n 41u

.control
* the load current is saved for the datasheet curve only
save v(vout) @iload[current]
run
set settle_node = vout
set settle_edge = 11u
set settle_from = 12u
set settle_to = 41u
.endc

.include measure_settle.inc

.control
* a regulator parked away from 1.4 V would make every figure above meaningless
if abs(settle_reference - 1.4) > 0.07
  echo "Error: VOUT before the release is not at the designed operating point"
end

* vout 0.1, 1, 3, 10 and 30 us after the release
meas tran vout_100n find v(vout) at=11.1u
meas tran vout_1u find v(vout) at=12u
meas tran vout_3u find v(vout) at=14u
meas tran vout_10u find v(vout) at=21u
meas tran vout_30u find v(vout) at=41u
.endc

.control
* curve for the datasheet, on a 10 ns grid to keep the file small
set release_plot = $curplot
setplot new
let time = vector(4101) * 10n
setscale time
let vout = interpolate({$release_plot}.v(vout))
let iload = interpolate({$release_plot}.@iload[current])
set wr_singlescale
set wr_vecnames
wrdata release.dat vout iload
setplot $release_plot
.endc

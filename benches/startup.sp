* ldo start-up: 1 us supply ramp from zero, then a load step; and re-enable with the supply up
.include ../spice/ldo.spice

.param iload=10m

* supply ramp, resistive load, 0.1 to 10 mA step at 20 us
vsup1 sup1 0 dc {vdd} pwl(0 0 1u {vdd})
rsup1 sup1 vd1 0.2
xramp vd1 0 vr1 en1 vout1 vout1 ldo
vref1 vrs1 0 dc 0.9 pwl(0 0 1u 0.9)
rref1 vrs1 vr1 10k
ren1 sup1 en1 1k
rload1 vout1 0 {1.4 / iload}
istep vout1 0 pwl(0 0 20u 0 20.005u {10m - iload})

* supply steady, EN low from 2 us to 40 us
vsup2 sup2 0 {vdd}
rsup2 sup2 vd2 0.2
xenable vd2 0 vr2 en2 vout2 vout2 ldo
vref2 vrs2 0 0.9
rref2 vrs2 vr2 10k
ven2 ens2 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.001u 0 40u 0 40.001u {vdd})
ren2 ens2 en2 1k
rload2 vout2 0 {1.4 / iload}

.nodeset v(vout1)=1.4 v(vout2)=1.4 v(xramp.xbias.ng)=0.73 v(xramp.xbias.pg)=1.0 v(xenable.xbias.ng)=0.73 v(xenable.xbias.pg)=1.0

.control
op
let settled1 = v(vout1)
let settled2 = v(vout2)
* the reference must be the designed state, or a start-up stuck in the same wrong state reads 0 %
if abs(settled1 - 1.4) > 0.07
  echo "Error: the reference is not at the designed operating point"
end
print settled1 settled2
tran 5n 46u
meas tran ramp_vout find v(vout1) at=6u
meas tran before_step find v(vout1) at=19.99u
meas tran step_min min v(vout1) from=20u to=23u
meas tran off_vout find v(vout2) at=39.9u
meas tran enable_vout find v(vout2) at=45.001u
let vout_error_pct = abs(ramp_vout - op1.settled1) / op1.settled1 * 100
print vout_error_pct
let vout_error_pct = abs(enable_vout - op1.settled2) / op1.settled2 * 100
print vout_error_pct
* the step is judged only from a settled VOUT, so a regulator that drifts before 20 us gives no figure
let step_error_pct = abs(before_step - op1.settled1) / op1.settled1 * 100
print step_error_pct off_vout
if step_error_pct < 2
  let step_undershoot_mv = (before_step - step_min) * 1000
  print step_undershoot_mv
end

* highest VOUT over the ramp before the step and over the re-enable, against each settled operating point
meas tran ramp_peak max v(vout1) from=0 to=20u
meas tran enable_peak max v(vout2) from=40u to=46u
let ramp_peak_pct = (ramp_peak - op1.settled1) / op1.settled1 * 100
let enable_peak_pct = (enable_peak - op1.settled2) / op1.settled2 * 100
let peak_pct = (ramp_peak_pct + enable_peak_pct + abs(ramp_peak_pct - enable_peak_pct)) / 2
print ramp_peak_pct enable_peak_pct peak_pct

* ramped regulator before its step
set settle_node = vout1
set settle_from = 10u
set settle_to = 11u
.endc

.include measure_settle.inc

.control
* a regulator parked away from its reference would also hold still
if abs(settle_end - op1.settled1) > 0.07
  echo "Error: VOUT in the settling window is not at the reference operating point"
end

* first 30 us of the ramp for the datasheet, on a 10 ns grid to keep the file small
set ramp_plot = $curplot
setplot new
let time = vector(3001) * 10n
setscale time
let supply = interpolate({$ramp_plot}.v(vd1))
let vout = interpolate({$ramp_plot}.v(vout1))
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply vout
setplot $ramp_plot
.endc

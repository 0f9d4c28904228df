* ldo under 100 mVpp supply ripple: output ripple and fast-section clipping
.include ../spice/ldo.spice

.param iload=10m freq=1meg
vsup sup 0 dc {vdd} sin({vdd} 0.05 {freq})
rsup sup vd 0.2
xdut vd 0 vr en vout vout gf gf vb vb ldo_loops
vref vrs 0 0.9
rref vrs vr 10k
ren vd en 1k
iload vout 0 {iload}

.nodeset v(vout)=1.4

.control
* operating point check
op
if abs(v(vout) - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
end
let fast_dc = abs(@m.xdut.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id])
let slow_dc = abs(@m.xdut.xslow.xm1.msky130_fd_pr__pfet_01v8[id])
let fast_share_pct = 100 * fast_dc / (fast_dc + slow_dc)
print fast_share_pct

* eight ripple periods, the last two measured
let period = 1 / @vsup[sin][2]
let tstep = period / 200
let tstop = 8 * period
let tfrom = 6 * period
set tstep = $&tstep
set tstop = $&tstop
set tfrom = $&tfrom
save v(vout) v(vd) v(gf) v(xdut.x) @m.xdut.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id]
tran $tstep $tstop 0 $tstep
meas tran vout_max max v(vout) from=$tfrom to=$tstop
meas tran vout_min min v(vout) from=$tfrom to=$tstop
meas tran vd_max max v(vd) from=$tfrom to=$tstop
meas tran vd_min min v(vd) from=$tfrom to=$tstop
let fast_current = abs(@m.xdut.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id])
meas tran fast_high max fast_current from=$tfrom to=$tstop
meas tran fast_low min fast_current from=$tfrom to=$tstop
meas tran gf_max max v(gf) from=$tfrom to=$tstop
meas tran gf_min min v(gf) from=$tfrom to=$tstop
meas tran x_max max v(xdut.x) from=$tfrom to=$tstop
meas tran x_min min v(xdut.x) from=$tfrom to=$tstop
let ripple_mv = 1000 * (vout_max - vout_min)
let attenuation_db = 20 * log10((vout_max - vout_min) / (vd_max - vd_min))
let fast_min_ua = 1e6 * fast_low
let fast_peak_ua = 1e6 * fast_high
let gf_headroom_v = vd_min - gf_max
let x_headroom_v = 1.4 - x_max
print ripple_mv attenuation_db fast_min_ua fast_peak_ua gf_min gf_max gf_headroom_v x_min x_max x_headroom_v
.endc

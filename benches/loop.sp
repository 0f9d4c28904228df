* ldo composite loop: Tian's probe between vout and vsns
.include ../spice/ldo.spice

.param iload=10m
vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vsns ldo
vref vrs 0 0.9
rref vrs vr 10k
ren sup en 1k
iload vout 0 {iload}

* vsns is the loop input, vout its return
vprobe vsns vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0

.nodeset v(vout)=1.4 v(vsns)=1.4

.control
op
let iq_ua = (-i(vsup) - @iload[dc]) * 1e6
* a regulator parked away from 1.4 V would make every figure below meaningless
if abs(v(vout) - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
end
print iq_ua
set tian_sweep = ( dec 40 100 2g )
set tian_vprobe = vprobe
set tian_iprobe = iprobe
set tian_input = vsns
set tian_return = vout
.endc

.include tian.inc

.control
let tmag = db(t)
let tph = 180 / pi * cph(t)
meas ac crossover_hz when tmag=0 fall=last
meas ac phase_deg find tph at=crossover_hz
* zeros below the crossover can lift the continuous phase past 0, so the lag is taken between -360 and 0
let lag_deg = phase_deg - 360 * ceil(phase_deg / 360)
let pm_deg = 180 + lag_deg
let phase_180 = phase_deg - pm_deg
meas ac f180 when tph=phase_180 fall=last
meas ac gain_at_180 find tmag at=f180
let gain_margin_db = -gain_at_180
let dc_gain_db = tmag[0]
print pm_deg crossover_hz gain_margin_db dc_gain_db

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop.dat tmag tph
.endc

* ldo gate-tracking loop: Tian's probe between vb and vbg, slow and fast loops closed
.include ../spice/ldo.spice


.param iload=10m
vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vout gf gf vb vbg ldo_loops
vref vrs 0 0.9
rref vrs vr 10k
ren sup en 1k
iload vout 0 {iload}

* vbg is the loop input, vb its return
vprobe vbg vb dc 0 ac 1
iprobe 0 vb dc 0 ac 0

.nodeset v(vout)=1.4

.control
op
let iq_ua = (-i(vsup) - @iload[dc]) * 1e6
* a regulator parked away from 1.4 V would make every figure below meaningless
if abs(v(vout) - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
end
print iq_ua
set tian_sweep = ( dec 40 1 100meg )
set tian_vprobe = vprobe
set tian_iprobe = iprobe
set tian_input = vbg
set tian_return = vb
.endc

.include tian.inc

.control
let tmag = db(t)
let tph = 180 / pi * cph(t)
meas ac crossover_hz when tmag=0 fall=last
meas ac phase_deg find tph at=crossover_hz
let pm_deg = 180 + phase_deg
let dc_gain_db = tmag[0]
print pm_deg crossover_hz dc_gain_db
.endc

* ldo supply rejection, ripple at the supply, rejection read at the vdd pin
.include ../spice/ldo.spice

.param iload=10m
vsup sup 0 dc {vdd} ac 1
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ren vd en 1k
iload vout 0 {iload}

.nodeset v(vout)=1.4

.control
op
let iq_ua = (-i(vsup) - @iload[dc]) * 1e6
* a regulator parked away from 1.4 V would make every figure below meaningless
if abs(v(vout) - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
end
print iq_ua
ac dec 40 1k 1g
let psr = db(v(vout) / v(vd))
meas ac psr_db max psr from=10k to=10meg
meas ac psr_1mhz_db find psr at=1meg
meas ac psr_hf_db max psr from=10meg to=200meg
let vb_ripple = db(v(xdut.vb) / v(vd))
meas ac vb_db max vb_ripple from=10k to=10meg
print psr_db psr_1mhz_db psr_hf_db vb_db
.endc

* ldo supply rejection, ripple at the supply, rejection read at the vdd pin
.include ../spice/ldo.spice

.param iload=10m
vsup sup 0 dc {vdd} ac 1
rsup sup vd 0.2
xdut vd 0 vr en vout vout gf gf vb vb ldo_loops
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
.endc

.include measure_psr.inc

.control
let vb_ripple = db(v(vb) / v(vd))
meas ac vb_db max vb_ripple from=9.99k to=10.01meg

* ripple at the buffer input and on the fast gate
let x_ripple = db(v(xdut.x) / v(vd))
let gate_ratio = mag(v(gf) / v(vd))
meas ac x_1mhz_db find x_ripple at=1meg
meas ac gate_1mhz find gate_ratio at=1meg

print vb_db x_1mhz_db gate_1mhz

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psr.dat psr
.endc

* ldo output voltage at 10 mA, one mismatch sample a run
.include ../spice/ldo.spice

vsup sup 0 {vdd}
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 0.9
rref vrs vr 10k
ren sup en 1k
iload vout 0 10m

.nodeset v(vout)=1.4
.tran 20n 20u

.control
run
meas tran vout_avg avg v(vout) from=15u to=20u
* a sample parked away from 1.4 V would still give a small sigma
if abs(vout_avg - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
end
let vout_mv = vout_avg * 1000
print vout_mv
.endc

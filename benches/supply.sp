* ldo supply current: quiescent at the load, and with EN low
.include ../spice/ldo.spice

.param iload=10m
vsup sup 0 {vdd}
vsup1 sup vd1 0
rsup1 vd1 vdd1 0.2
xon vdd1 0 vr1 en1 vout1 vout1 ldo
vref1 vrs1 0 0.9
rref1 vrs1 vr1 10k
ren1 sup en1 1k
iload vout1 0 {iload}

* disabled, no load
vsup2 sup vd2 0
rsup2 vd2 vdd2 0.2
xoff vdd2 0 vr2 en2 vout2 vout2 ldo
vref2 vrs2 0 0.9
rref2 vrs2 vr2 10k
ven2 ens2 0 0
ren2 ens2 en2 1k

.nodeset v(vout1)=1.4
.tran 10n 20u

.control
run
meas tran isup_on avg i(vsup1) from=15u to=20u
meas tran vout_on avg v(vout1) from=15u to=20u
* a regulator parked away from 1.4 V would make every figure below meaningless
if abs(vout_on - 1.4) > 0.07
  echo "Error: VOUT of the enabled regulator is not at the designed operating point"
end
meas tran isup_off avg i(vsup2) from=15u to=20u
let iq_ua = (isup_on - @iload[dc]) * 1e6
let off_ua = isup_off * 1e6
print iq_ua off_ua
.endc

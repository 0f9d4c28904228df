* ldo dc: vout over supply 1.7 to 1.95 V at 0.1, 1 and 10 mA
.include ../spice/ldo.spice


vsup sup 0 {vdd}

* one regulator a load, all on the swept supply
vsup1 sup vdd1 0
rsup1 vdd1 vd1 0.2
xdut1 vd1 0 vr1 en1 vo1 vo1 ldo
vref1 vrs1 0 0.9
rref1 vrs1 vr1 10k
ren1 sup en1 1k
iload1 vo1 0 0.1m

vsup2 sup vdd2 0
rsup2 vdd2 vd2 0.2
xdut2 vd2 0 vr2 en2 vo2 vo2 ldo
vref2 vrs2 0 0.9
rref2 vrs2 vr2 10k
ren2 sup en2 1k
iload2 vo2 0 1m

vsup3 sup vdd3 0
rsup3 vdd3 vd3 0.2
xdut3 vd3 0 vr3 en3 vo3 vo3 ldo
vref3 vrs3 0 0.9
rref3 vrs3 vr3 10k
ren3 sup en3 1k
iload3 vo3 0 10m

* disabled, no load
vsup4 sup vdd4 0
rsup4 vdd4 vd4 0.2
xdut4 vd4 0 vr4 en4 vo4 vo4 ldo
vref4 vrs4 0 0.9
rref4 vrs4 vr4 10k
ven4 ens4 0 0
ren4 ens4 en4 1k

.nodeset v(vo1)=1.4 v(vo2)=1.4 v(vo3)=1.4
.dc vsup 1.7 1.95 0.025

.control
run
let hi = vecmax(v(vo1))
let lo = vecmin(v(vo1))
if vecmax(v(vo2)) > hi
  let hi = vecmax(v(vo2))
end
if vecmax(v(vo3)) > hi
  let hi = vecmax(v(vo3))
end
if vecmin(v(vo2)) < lo
  let lo = vecmin(v(vo2))
end
if vecmin(v(vo3)) < lo
  let lo = vecmin(v(vo3))
end
let vout_span_mv = (hi - lo) * 1000
let err_hi = abs(hi - 1.4) / 1.4 * 100
let err_lo = abs(lo - 1.4) / 1.4 * 100
let vout_error_pct = err_hi
if err_lo > err_hi
  let vout_error_pct = err_lo
end
let vout_min = lo
let vout_max = hi
* supply current less the load: a regulator with its bias stuck off reads near zero here
let iq_min_ua = vecmin(i(vsup3) - 0.01) * 1e6
let iq_light_ua = vecmin(i(vsup1) - 0.0001) * 1e6
print vout_min vout_max vout_span_mv vout_error_pct iq_min_ua iq_light_ua

* supply current less the load at both ends of the sweep, and with EN low, for the datasheet
let last = length(v(vo1)) - 1
let iq_light_low_ua = (i(vsup1)[0] - 0.0001) * 1e6
let iq_light_high_ua = (i(vsup1)[last] - 0.0001) * 1e6
let iq_mid_low_ua = (i(vsup2)[0] - 0.001) * 1e6
let iq_mid_high_ua = (i(vsup2)[last] - 0.001) * 1e6
let iq_heavy_low_ua = (i(vsup3)[0] - 0.01) * 1e6
let iq_heavy_high_ua = (i(vsup3)[last] - 0.01) * 1e6
let off_low_ua = i(vsup4)[0] * 1e6
let off_high_ua = i(vsup4)[last] * 1e6
print iq_light_low_ua iq_light_high_ua iq_mid_low_ua iq_mid_high_ua iq_heavy_low_ua iq_heavy_high_ua off_low_ua off_high_ua
.endc

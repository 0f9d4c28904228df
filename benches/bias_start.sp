* ldo_bias start-up on supply ramps and on re-enable
.include ../spice/ldo_bias.spice

* case 1, 1 us supply ramp
vsupply1 supply1 0 pwl(0 0 1u {vdd})
rsupply1 supply1 vdd1 0.2
ven1 enpin1 0 pwl(0 0 1u {vdd})
ren1 enpin1 en1 1k
x1 vdd1 0 en1 enp1 enn1 ea1 buf1 fvf1 psr1 ldo_bias
xea1 ea1 ea1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf1 buf1 buf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
vprobe1 fvf1 fvfload1 0
xfvf1 fvfload1 fvfload1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpsr1 psr1 psr1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cenp1 enp1 0 50f
cenn1 enn1 0 50f

* case 2, 1 ms supply ramp
vsupply2 supply2 0 pwl(0 0 1m {vdd})
rsupply2 supply2 vdd2 0.2
ven2 enpin2 0 pwl(0 0 1m {vdd})
ren2 enpin2 en2 1k
x2 vdd2 0 en2 enp2 enn2 ea2 buf2 fvf2 psr2 ldo_bias
xea2 ea2 ea2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf2 buf2 buf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
vprobe2 fvf2 fvfload2 0
xfvf2 fvfload2 fvfload2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpsr2 psr2 psr2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cenp2 enp2 0 50f
cenn2 enn2 0 50f

* case 3, re-enable from a steady supply
vsupply3 supply3 0 {vdd}
rsupply3 supply3 vdd3 0.2
vpin3 vdd3 vddpin3 0
ven3 enpin3 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 30u 0 30.001u {vdd})
ren3 enpin3 en3 1k
x3 vddpin3 0 en3 enp3 enn3 ea3 buf3 fvf3 psr3 ldo_bias
xea3 ea3 ea3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf3 buf3 buf3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
vprobe3 fvf3 fvfload3 0
xfvf3 fvfload3 fvfload3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpsr3 psr3 psr3 vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cenp3 enp3 0 50f
cenn3 enn3 0 50f

* Gear integration is used because the trapezoidal rule leaves a persistent
* error of several percent on the probe current after the enable edge.
.option method=gear

* reference point
* Only case 3 gets a nodeset, because the ramped cases must start from zero.
.nodeset v(x3.ng)=0.73 v(x3.pg)=1.0 v(x3.ns)=0.13

.control
op
let iref = i(vprobe3)
let iref_ua = iref*1e6
* a reference stuck near zero current would turn every percentage into a pass
if iref_ua < 1
  echo "Error: the reference operating point carries no bias current"
end
* the three sourced outputs carry equal loads
let ibias_on_ua = (i(vpin3) - 3*i(vprobe3))*1e6
print iref_ua
print ibias_on_ua

* transient, no initial conditions
tran 10n 1.003m 0 2u
meas tran ifast find i(vprobe1) at=3u
meas tran islow find i(vprobe2) at=1.002m
meas tran ienable find i(vprobe3) at=32u
meas tran iresidual find i(vprobe3) at=30u
meas tran ioff avg i(vpin3) from=25u to=30u

* figures
let current_pct = 100*ifast/op1.iref
print current_pct
unlet current_pct
let current_pct = 100*islow/op1.iref
print current_pct
unlet current_pct
let current_pct = 100*ienable/op1.iref
print current_pct
let residual_pct = 100*iresidual/op1.iref
print residual_pct
let ibias_off_ua = ioff*1e6
print ibias_off_ua
.endc

.end

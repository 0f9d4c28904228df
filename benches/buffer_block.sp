* ldo_buffer alone driving the fast pass gate
.include ../spice/ldo_buffer.spice

.param xlow=0.5 xhigh=1.2 en=1

* supply and enable
vsup vdd 0 {vdd} ac 0
ven enp 0 {vdd*en}
venn enn 0 {vdd*(1-en)}

* closed loop: current, step, supply rejection
vdda vdda vdd 0
iiba 0 iba {5u*en}
vxa xsa 0 {xlow} pulse({xlow+0.3} {xlow} 20n 0.1n 0.1n 60n 200n)
rxa xsa xa 11k
xa vdda 0 xa xsa gfa gfa iba enp enn ldo_buffer
xpassa vout gfa vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846.4 ps=846.4

* loops broken between gf and gfs, gf near 0.5 V and near 1.2 V
iibb 0 ibb {5u*en}
vxb xsb 0 {xlow}
rxb xsb xb 11k
xb vdd 0 xb xsb gfsb gfb ibb enp enn ldo_buffer
xpassb vout gfb vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846.4 ps=846.4
lbreakb gfb gfsb 1e6
cbreakb injectb gfsb 1
vinjectb injectb 0 dc 0 ac 1

iibc 0 ibc {5u*en}
vxc xsc 0 {xhigh}
rxc xsc xc 11k
xc vdd 0 xc xsc gfsc gfc ibc enp enn ldo_buffer
xpassc vout gfc vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846.4 ps=846.4
lbreakc gfc gfsc 1e6
cbreakc injectc gfsc 1
vinjectc injectc 0 dc 0 ac 1

vout vout 0 1.4

.control
* quiescent current, bias diode included
op
let iq_ua = 1e6*(5u - i(vdda))
print iq_ua

* loop gain at both ends of the gate range
ac dec 40 1e4 1e10
let gain_low = db(-v(gfb)/v(gfsb))
let phase_low = 180/pi*cph(-v(gfb)/v(gfsb))
meas ac unity_low when gain_low=0
meas ac phase_cross_low find phase_low when gain_low=0
let pm_deg = 180 + phase_cross_low
let ugf_hz = unity_low
print pm_deg ugf_hz

let gain_high = db(-v(gfc)/v(gfsc))
let phase_high = 180/pi*cph(-v(gfc)/v(gfsc))
meas ac unity_high when gain_high=0
meas ac phase_cross_high find phase_high when gain_high=0
let pm_deg = 180 + phase_cross_high
let ugf_hz = unity_high
print pm_deg ugf_hz

* supply rejection with x held
alter vinjectb ac = 0
alter vinjectc ac = 0
alter vsup ac = 1
ac dec 40 1e4 1e7
let supply_db = db(v(gfa)/v(vdd))
meas ac supply_worst max supply_db
let psrr_db = supply_worst
print psrr_db

* gf falling on a 0.3 V step of x
tran 20p 60n
meas tran gf_start find v(gfa) at=19n
meas tran gf_end find v(gfa) at=55n
let gf_80 = gf_end + 0.8*(gf_start - gf_end)
let gf_20 = gf_end + 0.2*(gf_start - gf_end)
meas tran t80 when v(gfa)=$&gf_80 fall=1
meas tran t20 when v(gfa)=$&gf_20 fall=1
let slew_vns = 1e-9*0.6*(gf_start - gf_end)/(t20 - t80)
print slew_vns

* enable low, bias block off
alterparam en=0
reset
op
let off_na = -1e9*i(vdda)
print off_na
.endc
.end

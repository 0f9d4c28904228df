* ldo_ea block testbench
.include ../spice/ldo_ea.spice

* open-loop gain, gs servoed to vtarget through fb
* vref is held, so v(gsa)/v(fba) is still the open-loop gain with the servo closed
vsupa vdda 0 {vdd}
vpassa passa 0 {vdd}
vouta outa 0 1.4
xpassa outa gsa passa passa sky130_fd_pr__pfet_01v8 w=1500 l=0.35 nf=150 ad=435 as=435 pd=3087 ps=3087
iiba vdda iba 5u
vrefa refa 0 0.9
rrefa refa vrefa 10k
vtarget target 0 0.9
bservo servo 0 v = 0.9 + v(target) - v(gsa)
vacin servo fbsrca dc 0 ac 1
rfba fbsrca fba 46k
xeaa vdda 0 vrefa fba gsa 0 iba vdda 0 ldo_ea

* unity feedback loop, broken at lbreak
vsupb vddb 0 {vdd}
vpassb passb 0 {vdd}
voutb outb 0 1.4
xpassb outb gsb passb passb sky130_fd_pr__pfet_01v8 w=1500 l=0.35 nf=150 ad=435 as=435 pd=3087 ps=3087
iibb vddb ibb 5u
vfbb fbsrcb 0 0.9
rfbb fbsrcb fbb 46k
lbreak gsb loopb 1e9
cbreak loopb injectb 1
vinjectb injectb 0 dc 0 ac 1
rrefb loopb vrefb 10k
xeab vddb 0 vrefb fbb gsb 0 ibb vddb 0 ldo_ea

* slew in unity feedback
* the 0.3 V step is centered on 0.9 V to keep the pair near its working common mode
vsupc vddc 0 {vdd}
vpassc passc 0 {vdd}
voutc outc 0 1.4
xpassc outc gsc passc passc sky130_fd_pr__pfet_01v8 w=1500 l=0.35 nf=150 ad=435 as=435 pd=3087 ps=3087
iibc vddc ibc 5u
vstep fbsrcc 0 pulse(0.75 1.05 1u 1n 1n 2u 4u)
rfbc fbsrcc fbc 46k
rrefc gsc vrefc 10k
xeac vddc 0 vrefc fbc gsc 0 ibc vddc 0 ldo_ea

* disabled
* ib is left open because the bias block stops its output with EN low
vsupd vddd 0 {vdd}
vpassd passd 0 {vdd}
voutd outd 0 1.4
xpassd outd gsd passd passd sky130_fd_pr__pfet_01v8 w=1500 l=0.35 nf=150 ad=435 as=435 pd=3087 ps=3087
vrefd refd 0 0.9
rrefd refd vrefd 10k
vfbd fbsrcd 0 0.9
rfbd fbsrcd fbd 46k
xead vddd 0 vrefd fbd gsd 0 ibd 0 vddd ldo_ea

.control
op
let ea_iq_ua = -i(vsupb)*1e6
let ea_off_na = -i(vsupd)*1e9
print ea_iq_ua ea_off_na

* worst gain over the gs range
setplot const
let top = op1.v(vdda) - 0.35 + 1e-6
let gsset = 0.35
let lowest = 1e9
while gsset < top
  alter vtarget dc = gsset
  ac lin 1 1 1
  let gain = db(v(gsa)/v(fba))
  if gain < const.lowest
    let const.lowest = gain
  end
  let const.gsset = const.gsset + 0.05
end
setplot const
let ea_gain_db = lowest
print ea_gain_db

* loop gain and dominant pole
ac dec 40 1 1e9
let loop = -v(gsb)/v(loopb)
let loop_db = db(loop)
let loop_deg = 180 + cph(loop)*180/pi
let loop_drop = loop_db - loop_db[0] + 3
meas ac crossing when loop_db=0
meas ac margin find loop_deg at=crossing
meas ac corner when loop_drop=0
let ea_gbw_hz = crossing
let ea_pm_deg = margin
let ea_pole_hz = corner
print ea_gbw_hz ea_pm_deg ea_pole_hz

* steepest edge of gs
tran 1n 6u
let slope = deriv(v(gsc))/1e6
meas tran steepest_rise max slope from=1u to=2.5u
meas tran steepest_fall min slope from=3u to=4.5u
let ea_slew_vus = steepest_rise
if -steepest_fall < steepest_rise
  let ea_slew_vus = -steepest_fall
end
print ea_slew_vus
.endc
.end

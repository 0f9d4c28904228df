* ldo_core alone: buffer closed-loop bandwidth from x to gf, fast loop closed on the output capacitor
.include ../spice/ldo_core.spice
.include ../spice/ldo_cout.spice

.param iload=1m
vsup sup 0 {vdd}
rsup sup vdd 0.2
ren sup enp 1k
xdut vdd 0 vout vout x gf gf vbg vr xb xbset gpsr ib_buf ib_fvf ib_psr enp 0 ldo_core
xcout vout 0 ldo_cout
iload vout 0 {iload}

* VOUT held at 1.4 V for dc; with the output capacitor the hold resonates near 300 Hz, far below the sweep
vhold hold 0 1.4
lhold hold vout 1k

* xb as ldo_track loads it, 235 kOhm (XRISO and the split divider at 0.815) to a level found below
vxb xbset 0 0.7
rxb xbset xb 235k

* bias as ldo_bias gives it, gate references filtered as ldo_track filters vb and gpsr
ibuf sup ib_buf 5u
ifvf sup ib_fvf 5u
ipsr ib_psr 0 2.5u
vgate gates 0 0.9
rgate gates vbg 200k
rpsr ib_psr gpsr 500k
cpsr gpsr 0 2p

* small-signal current into x
iinject 0 x dc 0 ac 1u

.control
save v(vout) v(x) v(xb) v(gf) i(vhold)

* common-gate bias at which the trim of ldo_track would hold x, at xref (8/14 of vsns)
let gate_set = -1
dc vgate 0.2 1.3 0.002
meas dc gate_set when v(x)=0.8
if gate_set < 0
  echo "Error: no common-gate bias puts x at xref"
  let gate_set = 0.9
end
alter vgate dc = gate_set

* buffer input level at which the fast section carries the load, so that the hold carries nothing
let xb_set = -1
dc vxb 0.2 1.4 0.002
meas dc xb_set when i(vhold)=0
if xb_set < 0
  echo "Error: no buffer input level puts the fast section at the load current"
  let xb_set = 0.7
end
alter vxb dc = xb_set

* operating point check
op
let vout_v = v(vout)
let x_v = v(x)
let xb_v = v(xb)
let gf_v = v(gf)
let hold_ua = i(vhold) * 1e6
print vout_v x_v xb_v gf_v hold_ua
if abs(vout_v - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
end
if abs(hold_ua) > 0.05 * @iload[dc] * 1e6
  echo "Error: the fast section is not at the load current"
end
if x_v < 0.15 or x_v > vout_v - 0.2
  echo "Error: x is outside its window, so the FVF is not at a working point"
end

* closed-loop gain from x to gf
* XCC and the 200 kOhm on xb cut in near 430 kHz, so the reference is taken a decade above
ac dec 40 100k 2g
let gain = mag(v(gf) / v(x))
meas ac gain_ref find gain at=5meg
let corner_gain = gain_ref / sqrt(2)
meas ac buffer_bw_hz when gain=corner_gain fall=1 from=5meg
let buffer_gain = gain_ref
let buffer_bw_mhz = buffer_bw_hz / 1e6
print buffer_gain buffer_bw_mhz
.endc

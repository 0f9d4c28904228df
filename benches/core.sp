* ldo_core alone: buffer closed-loop bandwidth from x to gf, fast loop closed on the output capacitor
.include ../spice/ldo_core.spice
.include ../spice/ldo_cout.spice

vsup sup 0 {vdd}
rsup sup vdd 0.2
ren sup enp 1k
xdut vdd 0 vout vout x gf gf vbg vr ib_buf ib_fvf ib_psr enp 0 ldo_core
xcout vout 0 ldo_cout
iload vout 0 1m

* bias as ldo_bias gives it, gate reference through the vb filter resistor
ibuf sup ib_buf 5u
ifvf sup ib_fvf 5u
ipsr ib_psr 0 5u
vgate gates 0 0.9
rgate gates vbg 200k

* small-signal current into x
iinject 0 x dc 0 ac 1u

.nodeset v(vout)=1.4

.control
* operating point check
op
let vout_v = v(vout)
let x_v = v(x)
let gf_v = v(gf)
print vout_v x_v gf_v
if x_v < 0.15 or x_v > vout_v - 0.2
  echo "Error: x is outside its window, so the buffer is not at a working point"
end

* closed-loop gain from x to gf
ac dec 40 100k 2g
let gain = mag(v(gf) / v(x))
let gain_low = gain[0]
let corner_gain = gain_low / sqrt(2)
meas ac buffer_bw_hz when gain=corner_gain fall=1
let buffer_gain = gain_low
let buffer_bw_mhz = buffer_bw_hz / 1e6
print buffer_gain buffer_bw_mhz
.endc

.include ldo_buffer.spice
.include ldo_fvf.spice
.include ldo_pass_fast.spice

.subckt ldo_core vdd vss vsns vout x gf gfs vbg vr xb xt gpsr ib_buf ib_fvf ib_psr enp enn
xfvf vdd vss vsns x vbg vr ib_fvf ib_psr gpsr enp enn ldo_fvf

* coupling
* x reaches the buffer only above about 380 kHz, where XCC meets the 235 kOhm that ldo_track puts on xb;
* below it gf follows gs, so the fvf has no dc set point that can fight the slow loop
XCC x xb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 18 times the buffer input; bottom plate on xb, so x keeps its margin

xbuffer vdd vss xb xt gfs gf ib_buf enp enn ldo_buffer
xfast vdd gf vout ldo_pass_fast

.ends ldo_core

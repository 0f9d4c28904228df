.include ldo_buffer.spice
.include ldo_fvf.spice
.include ldo_pass_fast.spice

.subckt ldo_core vdd vss vsns vout x gf gfs vbg vr ib_buf ib_fvf ib_psr enp enn
xfvf vdd vss vsns x vbg vr ib_fvf ib_psr enp enn ldo_fvf
xbuffer vdd vss x gfs gf ib_buf enp enn ldo_buffer
xfast vdd gf vout ldo_pass_fast

.ends ldo_core

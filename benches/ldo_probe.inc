* the regulator of spice/ldo.spice with its two inner loops brought out for probing:
* the buffer between gf and gfs, the tracking loop between vb and vbg
.subckt ldo_probe vdd vss vref en vout vsns gf gfs vb vbg
xbias vdd vss en enp enn ib_ea ib_buf ib_fvf ib_psr ldo_bias
xea vdd vss vref fb gs ib_ea enp enn ldo_ea
xslow vdd gs vout ldo_pass_slow
xcore vdd vss vsns vout gs gf gfs vb vbg ib_buf ib_fvf ib_psr enp enn ldo_core
xdivider vsns fb vss ldo_divider
xcout vout vss ldo_cout
cw_gs gs vss 60f
cw_fb fb vss 10f
cw_vsns vsns vss 20f
cw_enp enp vss 20f
cw_enn enn vss 20f
cw_ib_ea ib_ea vss 10f
cw_ib_buf ib_buf vss 10f
cw_ib_fvf ib_fvf vss 10f
cw_ib_psr ib_psr vss 10f
.ends ldo_probe

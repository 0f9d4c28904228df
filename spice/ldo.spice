.include ldo_bias.spice
.include ldo_ea.spice
.include ldo_pass_slow.spice
.include ldo_core.spice
.include ldo_track.spice
.include ldo_divider.spice
.include ldo_assist.spice
.include ldo_delay.spice
.include ldo_cout.spice

* the regulator with the buffer loop (gf to gfs) and the tracking loop (vb to vbg) brought out
.subckt ldo_loops vdd vss vref en vout vsns gf gfs vb vbg
xbias vdd vss en enp enn ib_ea ib_buf ib_fvf ib_psr ldo_bias
xea vdd vss vref fb gs gf ib_ea enp enn ldo_ea
xslow vdd gs vout ldo_pass_slow
xdelay vdd vss enp enn enpd ennd ldo_delay
xcore vdd vss vsns vout x gf gfs vbg vr xb xt gpsr ib_buf ib_fvf ib_psr enpd ennd ldo_core
xtrack vdd vss x xref gs xb xt vr vb ib_fvf ib_psr gpsr enp enn ldo_track
xdivider vsns fb xref vss ldo_divider
xcout vout vss ldo_cout
xassist vdd vss vout gf gs ib_ea enp enn ennd ldo_assist

* estimated wire loads between blocks
cw_gs gs vss 60f
cw_fb fb vss 10f
cw_vsns vsns vss 20f
cw_vr vr vss 10f
cw_xb xb vss 10f
cw_xt xt vss 10f
cw_gpsr gpsr vss 10f
cw_xref xref vss 10f
cw_enp enp vss 20f
cw_enn enn vss 20f
cw_enpd enpd vss 20f
cw_ennd ennd vss 20f
cw_ib_ea ib_ea vss 10f
cw_ib_buf ib_buf vss 10f
cw_ib_fvf ib_fvf vss 10f
cw_ib_psr ib_psr vss 10f
.ends ldo_loops

.subckt ldo vdd vss vref en vout vsns
xloops vdd vss vref en vout vsns gf gf vb vb ldo_loops
.ends ldo

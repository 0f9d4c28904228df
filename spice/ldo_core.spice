.include ldo_buffer.spice
.include ldo_fvf.spice
.include ldo_pass_fast.spice

.subckt ldo_core vdd vss vsns vout x gf gfs vbg vr ib_buf ib_fvf ib_psr enp enn
xfvf vdd vss vsns x vbg vr ib_fvf ib_psr enp enn ldo_fvf
xbuffer vdd vss x gfb gf ib_buf enp enn ldo_buffer
xfast vdd gf vout ldo_pass_fast

* buffer gain of 1.5, so x stays below vsns when gf nears vdd - 0.4 V at ff 85 C
XRF gfs gfb vss sky130_fd_pr__res_high_po w=0.35 l=106 $ 100 kOhm
XRG gfb gfr vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm, about 5 uA from gf
XMRG gfr enp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ opens the divider with EN low, when gf sits at vdd
XCF gfs gfb sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 $ 72 fF, a fifth over the value that cancels the divider pole, lowers the gain above 20 MHz for phase margin at ss -40 C
XCG gfb vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 18 fF with the 12 fF buffer input makes Rf Cf = Rg Cg

* estimated wire loads, removed once the core is drawn
cw_gf gf vss 150f
cw_x x vss 25f
cw_gfb gfb vss 10f
cw_vbg vbg vss 5f
cw_gfs gfs vss 10f
.ends ldo_core

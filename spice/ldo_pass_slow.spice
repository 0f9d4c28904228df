.subckt ldo_pass_slow vdd gs vout
XM1 vout gs vdd vdd sky130_fd_pr__pfet_01v8 w=1500 l=0.35 nf=150 ad=435 as=435 pd=3087 ps=3087 $ L 0.35 keeps gds near 1/50 of gm; 1500 um stays saturated at 1.7 V, ss 85 C, 10 mA
.ends ldo_pass_slow

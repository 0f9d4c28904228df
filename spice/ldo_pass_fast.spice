.subckt ldo_pass_fast vdd gf vout
XM1 vout gf vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846 ps=846 $ sources the whole 10 mA step at ss -40 C with gf at 0.25 V and 0.3 V across it
.ends ldo_pass_fast

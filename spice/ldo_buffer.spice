.subckt ldo_buffer vdd vss x xt gfs gf ib enp enn

* input pairs
XM1 up x ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low W/L caps the nmos gm for phase margin
XM2 pmirror gfb ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1
* the pmos pair well is tied to its sources to keep the body effect off near 0.8 V at ss_cold
XM3 down x ptail ptail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ wide for gm over the low gate range, input stays near 12 fF
XM4 nmirror gfb ptail ptail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ matches XM3

* tails
XM5 ntail ib vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=4 ad=7.54 as=7.54 pd=54.32 ps=54.32 $ 13 x XM7 from the speed reference
* on enable the pair's gates fall before XM6 conducts and drag its well, ptail, through their gate capacitance;
* XM29 holds ptail a threshold under xt then, and is off in operation, where ptail sits a gate-source voltage over xb
XM29 vdd xt ptail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ gate on xt, behind XRISO, so xb carries none of it
XM6 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=8 ad=15.08 as=15.08 pd=108.64 ps=108.64 $ 13 x XM9, about 57 uA at tt, wide for 0.15 V headroom at ss_cold

* bias
XM7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA reference diode, long L for mirror accuracy
XM8 pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, matches XM7
XM9 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for mirror accuracy

* summing mirrors
XM12 up up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt keeps the nmos pair drains high at ss_cold, short L for the pole
XM13 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM12
XM14 down pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 into the pull-down diode
XM15 down down vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the pmos pair drains low at ff_hot
XM16 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM15
XM17 up nmirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 into the pull-up diode

* output
* no cascode: XM18 must stay saturated with gf at vdd - 0.45 V at ff 85 C and light load
XM18 gf up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=3 ad=5.22 as=5.22 pd=37.7 ps=37.7 $ 3 x XM12, about 105 uA at tt; drives gf directly, so it stays saturated up to gf = vdd - 0.45 V
XM20 gf down vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ 3 x XM15, L = 0.5 for output resistance

* tap current lifts gf by I_tap R_F over 1.5 xb
XMTAP gfb ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 uA from 5 uA through XM7: 50 mV of the split offset

* gain of 1.5, so x stays below vsns when gf nears vdd - 0.4 V at ff 85 C
XRF gfs gfb vss sky130_fd_pr__res_high_po w=0.35 l=106 $ 100 kOhm
XRG gfb gfr vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm, about 5 uA from gf
XMRG gfr enp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ opens the divider with EN low, when gf sits at vdd
XCF gfs gfb sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 57 fF against about 60 fF on gfb: the gain rises above 20 MHz for the 10 MHz rejection at ss 85 C, and the margin at ss -40 C sets how far
XCG gfb vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 18 fF; with the buffer input and 31 fF of drawn wiring it loads gfb with about 60 fF

* enable
XM21 gf enp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ holds the pass gate off
XM22 up enp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XM23 pmirror enp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XM24 pbias enp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XM26 down enn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XM27 nmirror enn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
XM28 ib enn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the bias current if it is still fed

.ends ldo_buffer

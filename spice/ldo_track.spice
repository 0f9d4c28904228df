.subckt ldo_track vdd vss gf gs vr vb ib enp enn

* vb filter
XRVB vr vb vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm with 10 pF: vb quiet above 80 kHz, and settled within a few us of power-up so the common gate leaves triode
XCVB vb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ filter returned to vss, so vb does not follow vdd
XMVBOFF vb enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum switch, discharges vb so enable starts from the preset

* bounded trim: a pair steers up to 16 uA into the replica
XMTT tt ib vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=2 ad=1.86 as=1.86 pd=14 ps=14 $ 16 uA tail bounds the trim range
XMTA vr ib tt vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ 4 times XMTB: at the preset most of the trim flows in the replica, the fast-off side, so VOUT cannot creep up at light load while the trim settles
XMTB vdd vt tt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ vt above the reference dumps trim current

* tracking integrator, referred to the bias diode so vt starts at mid range
XCT vt ib sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF with about 1 nS keeps the tracking crossover under 10 kHz at every load
XMTOFF vt enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum switch, clears the tracking integrator

* tracking ota, gf against gs
XRTF gf gfo vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm keeps the pair's 0.15 pF off gf above 5 MHz
XMOB1 ob2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ about 250 nA
XMOB2 ob2 ob2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ long L for mirror accuracy at 250 nA
XMOBOFF ob2 enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum switch
XMOT ot ob2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ about 5 nA tail: the plant gain reaches 50 dB at light load
XMOF og gfo ot vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=4 ad=3.48 as=3.48 pd=26.3 ps=26.3 $ 6 times XMOS, so it balances with gf 60 to 100 mV above gs and the slow section keeps a share at light load
XMOS os gs ot vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 4 um^2: with XMOF about 6 mV of offset sigma
XMOLF og og vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ diode of the gf side
XMOLS os os vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ matches XMOLF
XMOUF vt og vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 4 times XMOUS, about 50 mV more gf above gs, so the slow section keeps a share at 0.1 mA at ff 85 C
XMOUS om os vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ 1/80 of XMOLS; the kit model fails near zero bias at w 0.42, l 20, ss
XMOMD om om vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long L keeps the nA mirror in saturation
XMOMO vt om vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ sources the gs side into vt

* estimated wire load
cw_vb vb vss 5f
.ends ldo_track

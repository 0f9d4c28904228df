.subckt ldo_track vdd vss x xref gs xb xt vr vb ib ib_psr gpsr enp enn

* split divider
* xt is 0.815 of gs, so with the buffer's gain of 1.5 and its 50 mV tap offset gf sits about 0.22 gs + 50 mV above gs:
* the slow section keeps about 77 uA at light load and ff 85 C, where a smaller share lets the slow loop ring at the hand-over;
* 0.815 rather than 0.8 lowers the fast section's share and holds the margin over mismatch (sweep in doc/failures.rst)
XMTPN gs enp dtop vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XMTPP opens the divider with EN low, when gs sits at vdd
XMTPP gs enn dtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes gs near vdd at ff 85 C light load
XRTP1 dtop xt vss sky130_fd_pr__res_high_po w=0.35 l=244 $ 227 kOhm, upper arm; sets the 0.815 ratio
XRTP2 xt tapb vss sky130_fd_pr__res_high_po w=0.35 l=1076 $ 1 MOhm, lower arm; with XRTP1 and XRISO about 235 kOhm at xb, which sets the coupling corner with XCC
XMTPOFF tapb enp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ foot switch
XMTPLOW xt enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ holds xt, xb and the buffer input at vss with EN low, so the coupling capacitor starts empty
* the arms' poly capacitance stays behind XRISO, because x sees xb through XCC
XRISO xt xb vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm, about 5 fF on xb instead of 35
XMXB x enn xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ ties xb to x with EN low, so x falling with vout cannot carry xb under vss through XCC; least width, since xb and x carry the 10 MHz rejection

* injector gate filter
* M_PSR's gate is held above 160 kHz, because a replica that follows vsns raises the injection as VOUT falls and collapses a 10 mA step at ff 85 C
XRPG ib_psr gpsr vss sky130_fd_pr__res_high_po w=0.35 l=538 $ 500 kOhm
XCPG gpsr vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 1 us with XRPG

* vb filter
XRVB vr vb vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm with 10 pF: vb quiet above 80 kHz
XCVB vb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ filter returned to vss, so vb does not follow vdd
XMVBOFF vb enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ discharges vb so enable starts from the preset

* bounded trim: a pair steers up to 12 uA into the replica
XMTT tt ib vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=2 ad=1.39 as=1.39 pd=10.8 ps=10.8 $ 12 uA tail: with XMRS the replica reaches 14 uA, which the trim needs at ss 85 C and 0.1 mA
XMTA vr ib tt vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ reference side of the trim pair
XMTB vdd vt tt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ vt above the reference dumps trim current
XMTTOFF tt enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ the pair's falling gates pull the open tail under vss

* trim integrator, referred to the bias diode so vt starts at mid range
XCT vt ib sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF
XMTOFF vt enn ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ clears the integrator across XCT; cleared to vss, XCT pulled ib under vss

* trim ota, x against the lower of xt and xref
* at 10 mA x sits at xt, low at the cold corners, which keeps the fvf's gain and the composite margin there in hand;
* at light load xref keeps x 0.6 V under vsns, so the common gate stays saturated at ff 85 C
XRTF x xo vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm keeps the pair's gate off x above 5 MHz
XRTR xt xbo vss sky130_fd_pr__res_high_po w=0.35 l=215 $ matches XRTF
XMOB1 ob2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8.4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ about 250 nA
XMOB2 ob2 ob2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ long L for mirror accuracy at 250 nA
XMOBOFF ob2 enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMOT ot ob2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ tail
XCOT ot vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF: on enable XMOT's channel draws its charge from the nA tail
XMOF og xo ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 8 um^2 each, about 4 mV of offset sigma on x
XMOS os xref ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ matches XMOF; with XMOB the side follows the lower gate
XMOB os xbo ot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ matches XMOF
XMOLF og og vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ diode of the x side
XMOLS os os vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ matches XMOLF
XMOUF vt og vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ 1/80 of XMOLF; the kit model fails near zero bias at w 0.42, l 20, ss
XMOUS om os vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ matches XMOUF
XMOMD om om vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long L keeps the nA mirror in saturation
XCOM om vdd sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.19 pF: XMOUS's channel lifts om over vdd as it forms
XMOMO vt om vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ sources the reference side into vt

* estimated wire load
cw_vb vb vss 5f
.ends ldo_track

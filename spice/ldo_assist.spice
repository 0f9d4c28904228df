.subckt ldo_assist vdd vss vout gf gs ib enp enn ennd

* bias, from the ea's 1 uA-per-finger diode
XMNP pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA into the pmos diode
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* droop source
* XMN1's gate reaches the bias through an RC, so that on enable it stays off until VOUT has lifted a
XRG ib gn vss sky130_fd_pr__res_high_po w=0.35 l=538 $ 500 kOhm
XCG gn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, 1 us with XRG
* a fast fall of vout pulls a down through XCD, and XMN1 passes that charge out of d, so XMD turns on;
* XMDU lets d back up over about 100 ns, which carries part of the plateau until the slow loop takes the load
XCD a vout sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF, bottom plate on vout; about 50 mV of the fall is lost before XMN1 conducts
XMN1 d gn a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42 ps=42 $ lvt keeps a above the sink's knee
XMS1 a ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=23 ps=23 $ 5 uA standing current, 3 to 8 uA over the corners
XMDU d pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=7 as=7 pd=52 ps=52 $ 9 uA; at 6 uA it fell under XMS1's current at tt and d latched low
XMD vout d vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.15 nf=26 ad=37.7 as=37.7 pd=270 ps=270 $ 0.4 uA at rest at ff 85 C 1.95 V; 1 to 6 mA on a step

* release sink
* the mirror of the droop source: a fast rise of vout lifts b, XMP2 passes the charge into r and XMR sinks vout
XCR b vout sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF, bottom plate on vout
XMP2 r ib b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42 ps=42
XMS2 b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=23 ps=23 $ 5 uA standing current
XMRD r ib vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4 as=4 pd=30 ps=30 $ 7 uA, 1.4 times XMS2: r rests at vss and falls back within about 30 ns
XMR vout r vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ 0.1 to 0.3 mA for 20 ns on a release

* release pull-up: off at the 0.1 V split offset, on when the fast loop lifts gf on a load release
* XMPUS keeps it open until the fast path is enabled, because with gf held at vdd it would hold the slow section off
XMPUS pud ennd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
XMPU pud gf gs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ turns the slow section off within about 10 ns

* disable
XDOFF d enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XROFF r enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* a and b follow vout with EN low, because the capacitors would carry them under vss as vout falls
XADIS a enn vout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps a within 15 mV of vout as vout falls at 10 mA
XBDIS b enn vout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XADIS
XPOFF pb enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPUOFF pud enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ gf rising on disable couples the open pud over vdd

.ends ldo_assist

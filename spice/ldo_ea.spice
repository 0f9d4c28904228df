* slow loop error amplifier

.subckt ldo_ea vdd vss vref fb gs gf ib enp enn

* soft start: the reference reaches the pair through an RC that EN low discharges
XRSS vref vsoft vss sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kOhm
XCSS vsoft vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF, 0.8 us with XRSS: VOUT follows the ramp instead of the slow section slamming on
XSSS vsoft enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* soft-start bypass
* a few microseconds after EN rises XSSW shorts XRSS, whose noise would otherwise reach VOUT at 14/9
XSTP sst enn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest model, a fraction of a uA into XSTC
XSTC sst vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF: XSSW closes well after the 0.8 us soft start has settled
XSTR sst enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restarts the delay with EN low
XSSW vref sst vsoft vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt conducts at 0.9 V with the gate at 1.7 V, ss -40 C; small, so its charge moves vsoft by under 1 mV

* bias mirror
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 2 um fingers at 1 uA each set the mirror unit
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 8 uA tail sets the slew current into cc

* input pair
XM1 mirror vsoft src_ref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 20 um^2 for offset, w/l 5 keeps the sources near 0.28 V at ss_cold
XM2 out1 fb src_fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 20 um^2 for offset, w/l 5 keeps the sources near 0.28 V at ss_cold
XR1 src_ref tail vss sky130_fd_pr__res_high_po w=1.41 l=64 $ 15 kOhm degeneration lowers gm so the tail can slew cc at the wanted gbw
XR2 src_fb tail vss sky130_fd_pr__res_high_po w=1.41 l=64 $ 15 kOhm degeneration lowers gm so the tail can slew cc at the wanted gbw

* mirror load
XR3 vdd top_ref vss sky130_fd_pr__res_high_po w=1.41 l=51 $ 12 kOhm degeneration, because the load gm would otherwise exceed the pair's and dominate the offset
XR4 vdd top_fb vss sky130_fd_pr__res_high_po w=1.41 l=51 $ 12 kOhm degeneration, because the load gm would otherwise exceed the pair's and dominate the offset
XM3 mirror mirror top_ref vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 48 um^2 for offset, low vov for headroom
XM4 out1 mirror top_fb vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 48 um^2 for offset, low vov for headroom

* output stage
XM6 gs out1 vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.5 nf=6 ad=12.18 as=12.18 pd=87.48 ps=87.48 $ short l keeps the out1 node light for the second pole
XM7 gs ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=24 ad=13.9 as=13.9 pd=110 ps=110 $ 24 uA sink sets the falling slew into the pass gate

* compensation
XRZ out1 zero vss sky130_fd_pr__res_high_po w=0.69 l=120 $ about 58 kOhm: the zero near 2 MHz lifts the slow loop, which crosses near 1 MHz at light load
XCC zero gs sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF sets gbw near 5 MHz with the degenerated pair

* gs clamp: a replica of the slow section copies its current; under about 5 uA the replica's drain falls and
* pulls out1 up, so XM7 holds gs there and the EA never rails after a load release
XMCR dc gs vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=3 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ 1/50 of the slow section
XMCS dc ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 40 nA from the 5 uA diode: the clamp acts near 2 uA of slow section current while the slow loop starts
XMCS2 dcs ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 60 nA more once the soft-start bypass closes: the clamp then acts near 5 uA (it held the slow section at 12 to 20 uA at ff 85 C in a release, probe run, schematic), under the 77 uA that ff 85 C keeps at 0.1 mA, so gs winds up less after a release
XMCSW dc sst dcs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ open until sst rises, because the stronger clamp lifts the re-enable peak
XMCP out1 dc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts out1 over the 8 uA tail
XMCOFF dc enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the clamp off with EN low

* disable
XS1 gs enp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds gs at vdd, no speed needed
XS2 out1 enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds out1 low, so XM6 keeps gs at vdd after EN rises until the soft-started pair takes out1 up
XS3 ib enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, only grounds the bias gate

.ends ldo_ea

.subckt ldo_bias vdd vss en enp enn ib_ea ib_buf ib_fvf ib_psr

* enable buffers
XI1P enn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, only gate loads
XI1N enn en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet width for a mid-rail trip point
XI2P enp enn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 50 fF of pull-up gates
XI2N enp enn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet width for a mid-rail trip point

* beta multiplier
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ long L for low gds, 0.25 V overdrive leaves headroom at 1.7 V and -40 C
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ matches XMP1
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/Id near 6.5 keeps the square law and the constant-gm relation
XM2 pg ng ns vss sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ four fingers of XM1, K = 4 sets gm(XM1) near 1/R
XR1 ns r1 vss sky130_fd_pr__res_high_po w=1.41 l=26 $ 25 kOhm in all sets 5 uA at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=26 $ equal segments
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=26
XR4 r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=26

* outputs
XMA ib_ea pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ copy of XMP2, long L holds 10 % over the output range
XMB ib_buf pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ copy of XMV, so the buffer's speed holds over corners
XMC ib_fvf pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ copy of XMV, sets the common-gate sink
XMD ib_psr ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6 ad=0.44 as=0.44 pd=3.88 ps=3.88 $ half of XM1: 2.5 uA lifts the injector gate, which saves its dc current

* speed reference: the gate-source drop of XMV1 over XRV
* threshold and resistor both rise at ss and fall at ff, so the current moves less than the beta multiplier's
XMVS vd1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ copy of XMP2 feeds XMV1
XMV1 vd1 vg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the drop across XRV
XMV2 pv vd1 vg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower drives XRV
XRV vg vss vss sky130_fd_pr__res_high_po w=0.35 l=118 $ 110 kOhm, about 5 uA at tt
XMV pv pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ diode the speed outputs copy
XCV vd1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF makes vd1 the dominant pole of the follower loop
XSV1 vd1 enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSV2 pv enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable switches
XSP pg enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, only holds the gate node
XSNS ns enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ XM2's channel charge pulls ns under vss as ng falls
XSN ng enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, only holds the gate node

* start-up
XU1 sense enn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longest model, about 0.5 uA pull-up
XU2 sense ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM1, sinks 10 times the pull-up once the core runs
XU3 pg sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long enough to limit the kick
XU4 sense enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, holds sense low when disabled
* XU5 holds sense for about 50 ns after EN rises, because XU1's channel draws its charge from sense as it forms
XU5 sense ennu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRU enn ennu vss sky130_fd_pr__res_high_po w=0.35 l=538 $ 500 kOhm
XCU ennu vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 88 fF, 45 ns with XRU

.ends ldo_bias

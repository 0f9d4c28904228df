.subckt ldo_delay vdd vss enp enn enpd ennd

* delay line
XRD enp ed vss sky130_fd_pr__res_high_po w=0.35 l=1076 $ 1 MOhm
XCD ed vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF: ed crosses the inverter threshold about 1.4 us after EN; 0.6 us let the slow loop alone start the 0.1 mA case
XDCLR ed enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ restarts the delay with EN low

* delayed enables
XI1P ennd ed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L limits the crowbar current on the slow edge
XI1N ennd ed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XI2P enpd ennd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the core's enable gates
XI2N enpd ennd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_delay

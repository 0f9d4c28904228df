.subckt ldo_fvf vdd vss vsns x vbg vr ib ib_psr gpsr enp enn

* bias mirror
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ receives 5 uA, L 2 for mirror accuracy
XMBOFF ib enn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ turns every mirror off with EN low

* common gate and x load
XMCG x vbg vsns vsns sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=10 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ wide for a low saturation drop, so x can near 0.96 V at ff 85 C and light load; body on vsns keeps vdd off x
XRX x vss vss sky130_fd_pr__res_high_po w=0.69 l=26.7 $ 13 kOhm sets A_x with gm_cg, and the injection against R_D
XMSX x ib vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=8.12 as=8.12 pd=60.1 ps=60.1 $ 68 uA at tt (60 to 75 over the corners) from the speed reference; the common gate keeps 48 to 78 uA

* supply injection
XMPR ib_psr ib_psr vsns vsns sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1/6 of M_PSR at 2.5 uA, so the drop on R_D is about vdd - vsns
XRD vdd psrd vss sky130_fd_pr__res_high_po w=0.69 l=11.2 $ 5.8 kOhm: the injection is R_X over R_D, a ratio of like resistors, set for the least ripple at tt, where gf over-follows vdd and cancels part of the fast section gds
XMPSW psrs enn psrd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ opens the injection with EN low; a pull-up on the gate would forward-bias the replica's well
XMPSR x gpsr psrs psrs sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ well on its source, so vdd reaches x only through R_D; gate is XMPR filtered in ldo_track

* vb preset by a replica of the common gate
XMREP vr vr vsns vsns sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 1/10 of the common gate: the trim range of 2 to 18 uA covers 0.1 mA at ff 85 C and 10 mA at ss -40 C
XMRS vr ib vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.23 as=0.23 pd=2.2 ps=2.2 $ 2 uA floor of the replica current

.ends ldo_fvf

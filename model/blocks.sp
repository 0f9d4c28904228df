* ldo block runs at the regulator's operating point, for the model's parameters
.include header.spice
.include cells.spice
.include top.spice
.include operating_point.spice

* every block is measured inside a whole regulator, so it keeps its real neighbours and wire loads;
* vout and vb sit on 1 F, so each loop is closed for dc and the operating point is the regulator's own,
* while the ac stimulus reaches one input at a time

* vout and vsns together: x, xb, gs, gf, gpsr and vb against vout, and the current that vsns draws
vdd1 d1 0 dc {op_vd}
vref1 rs1 0 0.9
rref1 rs1 r1 10k
ren1 d1 en1 1k
chold1 h1 0 1
iload1 h1 0 {iload}
vac1 a1 h1 dc 0 ac 1
vo1 a1 o1 dc 0
vs1 a1 s1 dc 0
chb1 hb1 0 1
xdut1 d1 0 r1 en1 o1 s1 gf1 gf1 hb1 hb1 ldo_loops

* supply
vdd2 d2 0 dc {op_vd} ac 1
vref2 rs2 0 0.9
rref2 rs2 r2 10k
ren2 d2 en2 1k
chold2 h2 0 1
iload2 h2 0 {iload}
vo2 h2 o2 dc 0
vs2 h2 s2 dc 0
chb2 hb2 0 1
xdut2 d2 0 r2 en2 o2 s2 gf2 gf2 hb2 hb2 ldo_loops

* common-gate gate
vdd3 d3 0 dc {op_vd}
vref3 rs3 0 0.9
rref3 rs3 r3 10k
ren3 d3 en3 1k
chold3 h3 0 1
iload3 h3 0 {iload}
vo3 h3 o3 dc 0
vs3 h3 s3 dc 0
chb3 hb3 0 1
vbg3 bg3 hb3 dc 0 ac 1
xdut3 d3 0 r3 en3 o3 s3 gf3 gf3 hb3 bg3 ldo_loops

* trim ota driven from x, vbg held and vb free: breaking the loop at vb instead would put the common gate's gate
* capacitance between the two ends and read as a direct path from x to vb
vdd4 d4 0 dc {op_vd}
vref4 rs4 0 0.9
rref4 rs4 r4 10k
ren4 d4 en4 1k
chold4 h4 0 1
iload4 h4 0 {iload}
vo4 h4 o4 dc 0
vs4 h4 s4 dc 0
lvb4 vb4 hb4 1g
chb4 hb4 0 1
iac4 0 x4 dc 0 ac 1
xdut4 d4 0 r4 en4 o4 s4 gf4 gf4 vb4 hb4 x4 xb4 gs4 gp4 xr4 ldo_probe

* trim output free with vbg held: vb from vout and from vdd besides the ota
vdd11 d11 0 dc {op_vd}
vref11 rs11 0 0.9
rref11 rs11 r11 10k
ren11 d11 en11 1k
chold11 h11 0 1
iload11 h11 0 {iload}
vac11 a11 h11 dc 0 ac 1
lvb11 vb11 hb11 1g
chb11 hb11 0 1
xdut11 d11 0 r11 en11 a11 a11 gf11 gf11 vb11 hb11 ldo_loops

vdd12 d12 0 dc {op_vd} ac 1
vref12 rs12 0 0.9
rref12 rs12 r12 10k
ren12 d12 en12 1k
chold12 h12 0 1
iload12 h12 0 {iload}
lvb12 vb12 hb12 1g
chb12 hb12 0 1
xdut12 d12 0 r12 en12 h12 h12 gf12 gf12 vb12 hb12 ldo_loops

* injector gate driven, vout and vb held: x from gpsr alone
vdd13 d13 0 dc {op_vd}
vref13 rs13 0 0.9
rref13 rs13 r13 10k
ren13 d13 en13 1k
chold13 h13 0 1
iload13 h13 0 {iload}
vo13 h13 o13 dc 0
vs13 h13 s13 dc 0
chb13 hb13 0 1
iac13 0 gp13 dc 0 ac 1
xdut13 d13 0 r13 en13 o13 s13 gf13 gf13 hb13 hb13 x13 xb13 gs13 gp13 xr13 ldo_probe

* slow gate driven, vout and vb held: xb from gs through the split divider, with x still
vdd14 d14 0 dc {op_vd}
vref14 rs14 0 0.9
rref14 rs14 r14 10k
ren14 d14 en14 1k
chold14 h14 0 1
iload14 h14 0 {iload}
vo14 h14 o14 dc 0
vs14 h14 s14 dc 0
chb14 hb14 0 1
iac14 0 gs14 dc 0 ac 1
xdut14 d14 0 r14 en14 o14 s14 gf14 gf14 hb14 hb14 x14 xb14 gs14 gp14 xr14 ldo_probe

* fast section with its gate forced: gm from the gate, gds from the drain; xb and the injector gate get their dc
* from sources, because their dividers and filters sit in ldo_track
vdd5 d5 0 dc {op_vd}
vsns5 s5 0 dc {op_vout}
vout5 o5 0 dc {op_vout}
vbg5 b5 0 dc {op_vb}
vgf5 gf5 0 dc {op_gf} ac 1
xbias5 d5 0 d5 enp5 enn5 iea5 ibuf5 ifvf5 ipsr5 ldo_bias
vxb5 xb5 0 dc {op_xb}
xcore5 d5 0 s5 o5 x5 gf5 gf5 b5 vr5 xb5 xb5 ipsr5 ibuf5 ifvf5 ipsr5 enp5 enn5 ldo_core

vdd6 d6 0 dc {op_vd}
vsns6 s6 0 dc {op_vout}
vout6 o6 0 dc {op_vout} ac 1
vbg6 b6 0 dc {op_vb}
vgf6 gf6 0 dc {op_gf}
xbias6 d6 0 d6 enp6 enn6 iea6 ibuf6 ifvf6 ipsr6 ldo_bias
vxb6 xb6 0 dc {op_xb}
xcore6 d6 0 s6 o6 x6 gf6 gf6 b6 vr6 xb6 xb6 ipsr6 ibuf6 ifvf6 ipsr6 enp6 enn6 ldo_core

* slow section with its gate forced
vdd7 d7 0 dc {op_vd}
vgs7 gs7 0 dc {op_gs} ac 1
vout7 o7 0 dc {op_vout}
xslow7 d7 gs7 o7 ldo_pass_slow

vdd8 d8 0 dc {op_vd}
vgs8 gs8 0 dc {op_gs}
vout8 o8 0 dc {op_vout} ac 1
xslow8 d8 gs8 o8 ldo_pass_slow

* divider and output capacitor
vout9 o9 0 dc {op_vout} ac 1
xdivider9 o9 fb9 xref9 0 ldo_divider
vout10 o10 0 dc {op_vout} ac 1
xcout10 o10 0 ldo_cout

.nodeset v(h1)={op_vout} v(h2)={op_vout} v(h3)={op_vout} v(h4)={op_vout} v(h11)={op_vout} v(h12)={op_vout}
+ v(h13)={op_vout} v(h14)={op_vout}

.control
set num_threads=1

* operating point check
op
let dc_vout = v(h1)
let dc_x = v(xdut1.x)
let dc_gs = v(xdut2.gs)
let dc_vb = v(vb4)
let dc_xb = v(xdut1.xb)
let dc_gpsr = v(xdut1.gpsr)
let dc_isense = i(vs1)
let dc_ifast = i(vout5)
let dc_idivider = -i(vout9)
print dc_vout dc_x dc_gs dc_vb dc_xb dc_gpsr dc_isense dc_ifast dc_idivider

* block transfers
ac dec 20 1k 1g
let xv = v(xdut1.x)
let gfv = v(gf1)
let gsv = v(xdut1.gs)
let gpv = v(xdut1.gpsr)
let isns = i(vs1)
let xd = v(xdut2.x)
let gfd = v(gf2)
let gsd = v(xdut2.gs)
let gpd = v(xdut2.gpsr)
let isnsd = i(vs2)
let xg = v(xdut3.x)
let xbg = v(xdut3.xb)
let gfg = v(gf3)
let gsg = v(xdut3.gs)
let isnsg = i(vs3)
let trimvb = v(vb4)
let trimx = v(x4)
let trimxref = v(xr4)
let vbv = v(vb11)
let xvb = v(xdut11.x)
let xrefvb = v(xdut11.xref)
let vbd = v(vb12)
let xdb = v(xdut12.x)
let xrefdb = v(xdut12.xref)
let xp = v(x13)
let gpp = v(gp13)
let xbs = v(xb14)
let xs = v(x14)
let gss = v(gs14)
let fast_g = i(vout5)
let fast_d = i(vout6)
let slow_g = i(vout7)
let slow_d = i(vout8)
let cout = -i(vout10)
set wr_singlescale
set wr_vecnames
wrdata blocks_ac.dat xv gfv gsv gpv isns xd gfd gsd gpd isnsd xg xbg gfg gsg isnsg trimvb trimx trimxref vbv xvb xrefvb vbd xdb xrefdb xp gpp xbs xs gss fast_g fast_d slow_g slow_d cout
quit 0
.endc
.end

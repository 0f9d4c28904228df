* ldo operating point and supply rejection on transistors, the reference for the model
.include header.spice
.include cells.spice
.include top.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vd 0.2
xdut vd 0 vr en vout vout gf gf vb vb ldo_loops
vref vrs 0 0.9
rref vrs vr 10k
ren vd en 1k
iload vout 0 {iload}

.nodeset v(vout)=1.4

.control
set num_threads=1

* operating point
op
if abs(v(vout) - 1.4) > 0.07
  echo "Error: VOUT is not at the designed operating point"
  quit 1
end
let op_vd = v(vd)
let op_vout = v(vout)
let op_gf = v(gf)
let op_vb = v(vb)
let op_gs = v(xdut.gs)
let op_x = v(xdut.x)
let op_xb = v(xdut.xb)
let op_xref = v(xdut.xref)
let op_gpsr = v(xdut.gpsr)
let op_fb = v(xdut.fb)
let op_vr = v(xdut.vr)
let op_isup = -i(vsup)
let op_islow = -@m.xdut.xslow.xm1.msky130_fd_pr__pfet_01v8[id]
let op_vth_pullup = @m.xdut.xassist.xmpu.msky130_fd_pr__nfet_01v8_lvt[vth]
print op_vd op_vout op_gf op_vb op_gs op_x op_xb op_xref op_gpsr op_fb op_vr op_isup op_islow op_vth_pullup

* supply rejection and the ripple on each loop node
ac dec 40 1k 100meg
let psr_re = real(v(vout) / v(vd))
let psr_im = imag(v(vout) / v(vd))
let gs_re = real(v(xdut.gs) / v(vd))
let gs_im = imag(v(xdut.gs) / v(vd))
let gf_re = real(v(gf) / v(vd))
let gf_im = imag(v(gf) / v(vd))
let x_re = real(v(xdut.x) / v(vd))
let x_im = imag(v(xdut.x) / v(vd))
let vb_re = real(v(vb) / v(vd))
let vb_im = imag(v(vb) / v(vd))
let xb_re = real(v(xdut.xb) / v(vd))
let xb_im = imag(v(xdut.xb) / v(vd))
let gpsr_re = real(v(xdut.gpsr) / v(vd))
let gpsr_im = imag(v(xdut.gpsr) / v(vd))
set wr_singlescale
set wr_vecnames
wrdata regulator_ac.dat psr_re psr_im gs_re gs_im gf_re gf_im x_re x_im vb_re vb_im xb_re xb_im gpsr_re gpsr_im
quit 0
.endc
.end

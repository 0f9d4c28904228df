* ldo_buffer input range over the pass-gate swing
.include ../spice/ldo_buffer.spice

.param gf_lo=0.35 gf_hi=1.3
.param x_start={gf_lo-0.05} x_stop={gf_hi+0.05}

vsup vdd 0 {vdd}
iib 0 ib 5u
ven enp 0 {vdd}
venn enn 0 0
vsweep sweep 0 0
bx xs 0 v={x_start + (x_stop - x_start)*v(sweep)}
rx xs x 11k
xdut vdd 0 x gf gf ib enp enn ldo_buffer
xpass vout gf vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846.4 ps=846.4
vout vout 0 1.4

.control
save v(x) v(gf)
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]
dc vsweep 0 1 2m

* pair currents against the larger tail
let npair = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let ppair = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let ntail = vecmax(abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]))
let ptail = vecmax(abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]))
let tail = ntail
if ptail > ntail
  let tail = ptail
end
let share = 100*(npair + ppair)/tail
let conducting_min_pct = vecmin(share)
let follow_max_mv = 1000*vecmax(abs(v(gf) - v(x)))
print conducting_min_pct
print follow_max_mv
.endc
.end

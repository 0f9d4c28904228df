* ldo_buffer input range over the pass-gate swing of the regulator
.include ../spice/ldo.spice
.include ../spice/ldo_buffer.spice

* two regulators give the range of x, the buffer input, at 10 mA and 0.1 mA
vsup sup 0 {vdd}
rsupl sup vdl 0.2
xlight vdl 0 vrl enl voutl voutl ldo
vrefl vrsl 0 0.9
rrefl vrsl vrl 10k
renl sup enl 1k
iloadl voutl 0 0.1m
rsuph sup vdh 0.2
xheavy vdh 0 vrh enh vouth vouth ldo
vrefh vrsh 0 0.9
rrefh vrsh vrh 10k
renh sup enh 1k
iloadh vouth 0 10m

* the buffer alone in unity feedback, biased by its own bias block, swept over that range
rsupb sup vdb 0.2
xbias vdb 0 enb enp enn ib_ea ib_buf ib_fvf ib_psr ldo_bias
renb sup enb 1k
vcm xs 0 pwl(0 0.6 1u 0.6)
rx xs x 11k
xdut vdb 0 x gf gf ib_buf enp enn ldo_buffer
xpass vout gf vdb vdb sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846.4 ps=846.4
vout vout 0 1.4

.nodeset v(voutl)=1.4 v(vouth)=1.4

.control
op
let x_low = v(xheavy.xloops.x)
let x_high = v(xlight.xloops.x)
let gate_low = v(xheavy.gf)
let gate_high = v(xlight.gf)
print x_low x_high gate_low gate_high
* a regulator parked away from 1.4 V would make every figure below meaningless
if abs(v(voutl) - 1.4) > 0.07
  echo "Error: VOUT at 0.1 mA is not at the designed operating point"
end
if abs(v(vouth) - 1.4) > 0.07
  echo "Error: VOUT at 10 mA is not at the designed operating point"
end
* widened by 50 mV each way, more than 50 mV of gate swing at the buffer's gain of 1.5
let sweep_low = x_low - 0.05
let sweep_high = x_high + 0.05
save v(xs) v(x) v(gf)
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]
* a slow ramp in place of a dc sweep: each dc point had to solve both regulators again from gmin stepping
alter @vcm[pwl] = [ 0 $&sweep_low 20u $&sweep_high ]
tran 20n 20u
if vecmin(v(xs)) > op1.sweep_low + 0.001 or vecmax(v(xs)) < op1.sweep_high - 0.001
  echo "Error: the input ramp did not cover the range"
end

* pair currents against the larger tail
let npair = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let ppair = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let ntail = vecmax(abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]))
let ptail = vecmax(abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]))
let tail = ntail
if ptail > ntail
  let tail = ptail
end
let share = 100 * (npair + ppair) / tail
let conducting_min_pct = vecmin(share)
print conducting_min_pct
.endc

* ldo_buffer input stage over the pass-gate range of the regulator, dc sweep
.include ../spice/ldo.spice

* two regulators give the range of x, the buffer input, at 10 mA and 0.1 mA
vsupr supr 0 {vdd}
rsupl supr vdl 0.2
xlight vdl 0 vrl enl voutl voutl ldo
vrefl vrsl 0 0.9
rrefl vrsl vrl 10k
renl supr enl 1k
iloadl voutl 0 0.1m
rsuph supr vdh 0.2
xheavy vdh 0 vrh enh vouth vouth ldo
vrefh vrsh 0 0.9
rrefh vrsh vrh 10k
renh supr enh 1k
iloadh vouth 0 10m

* the buffer as the regulator connects it: gain divider, fast section load, own bias block
vsupb supb 0 {vdd}
rsupb supb vdb 0.2
xbias vdb 0 enb enp enn ib_ea ib_buf ib_fvf ib_psr ldo_bias
renb supb enb 1k
vcm xs 0 0.6
rx xs x 11k
xdut vdb 0 x xs gf gf ib_buf enp enn ldo_buffer
xpass vout gf vdb vdb sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846.4 ps=846.4
vout vout 0 1.4

.nodeset v(voutl)=1.4 v(vouth)=1.4

.control
* operating point check
op
let x_low = v(xheavy.xloops.x)
let x_high = v(xlight.xloops.x)
let gate_low = v(xheavy.gf)
let gate_high = v(xlight.gf)
print x_low x_high gate_low gate_high
if abs(v(voutl) - 1.4) > 0.07
  echo "Error: VOUT at 0.1 mA is not at the designed operating point"
end
if abs(v(vouth) - 1.4) > 0.07
  echo "Error: VOUT at 10 mA is not at the designed operating point"
end

* dc sweep of the buffer input
* the regulators are switched off first, so each point solves the buffer alone
let sweep_low = x_low - 0.05
let sweep_high = x_high + 0.05
alter vsupr dc = 0
save v(x) v(gf)
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]
dc vcm $&sweep_low $&sweep_high 0.005
let points = length(v(x))
if points < 10
  echo "Error: the dc sweep did not cover the range"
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
let gate_sweep_low = vecmin(v(gf))
let gate_sweep_high = vecmax(v(gf))
print gate_sweep_low gate_sweep_high conducting_min_pct
.endc

* ldo operating points at 0.1 and 10 mA: the currents and gains that the netlist comments quote
.include ../spice/ldo.spice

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

.nodeset v(voutl)=1.4 v(vouth)=1.4

.control
op
let cg_light_ua = @m.xlight.xloops.xcore.xfvf.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let cg_heavy_ua = @m.xheavy.xloops.xcore.xfvf.xmcg.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let cg_gm_heavy_ms = @m.xheavy.xloops.xcore.xfvf.xmcg.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
let cg_gds_light_ms = @m.xlight.xloops.xcore.xfvf.xmcg.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e3
let sink_ua = @m.xheavy.xloops.xcore.xfvf.xmsx.msky130_fd_pr__nfet_01v8[id] * 1e6
let injector_ua = abs(@m.xheavy.xloops.xcore.xfvf.xmpsr.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let injector_gm_ms = @m.xheavy.xloops.xcore.xfvf.xmpsr.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
let fast_share_pct = abs(@m.xheavy.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id]) / (abs(@m.xheavy.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xheavy.xloops.xslow.xm1.msky130_fd_pr__pfet_01v8[id])) * 100
let fast_share_light_pct = abs(@m.xlight.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id]) / (abs(@m.xlight.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xlight.xloops.xslow.xm1.msky130_fd_pr__pfet_01v8[id])) * 100
let fast_gds_heavy_ms = @m.xheavy.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[gds] * 1e3
let buffer_tail_ua = abs(@m.xheavy.xloops.xcore.xbuffer.xm6.msky130_fd_pr__pfet_01v8[id]) * 1e6
let buffer_output_ua = abs(@m.xheavy.xloops.xcore.xbuffer.xm18.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let speed_reference_ua = abs(@m.xheavy.xloops.xbias.xmv2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let x_light = v(xlight.xloops.x)
let x_heavy = v(xheavy.xloops.x)
let gf_light = v(xlight.gf)
let gs_light = v(xlight.xloops.gs)
let gf_heavy = v(xheavy.gf)
let gs_heavy = v(xheavy.xloops.gs)
print cg_light_ua cg_heavy_ua cg_gm_heavy_ms cg_gds_light_ms sink_ua injector_ua injector_gm_ms
print buffer_tail_ua buffer_output_ua speed_reference_ua
let xb_light = v(xlight.xloops.xb)
let xb_heavy = v(xheavy.xloops.xb)
print fast_share_pct fast_share_light_pct fast_gds_heavy_ms x_light x_heavy xb_light xb_heavy gf_light gs_light gf_heavy gs_heavy

* saturation margin, |vds| - vdsat, of the buffer's input pairs and the fast section
* a pair in triode still conducts, so buffer_range alone does not show it
let m1_light_mv = 1000 * (abs(@m.xlight.xloops.xcore.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlight.xloops.xcore.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m2_light_mv = 1000 * (abs(@m.xlight.xloops.xcore.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlight.xloops.xcore.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m3_light_mv = 1000 * (abs(@m.xlight.xloops.xcore.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlight.xloops.xcore.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m4_light_mv = 1000 * (abs(@m.xlight.xloops.xcore.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlight.xloops.xcore.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let fast_light_mv = 1000 * (abs(@m.xlight.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlight.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
print m1_light_mv m2_light_mv m3_light_mv m4_light_mv fast_light_mv
let m1_heavy_mv = 1000 * (abs(@m.xheavy.xloops.xcore.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xheavy.xloops.xcore.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m2_heavy_mv = 1000 * (abs(@m.xheavy.xloops.xcore.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xheavy.xloops.xcore.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m3_heavy_mv = 1000 * (abs(@m.xheavy.xloops.xcore.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xheavy.xloops.xcore.xbuffer.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m4_heavy_mv = 1000 * (abs(@m.xheavy.xloops.xcore.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xheavy.xloops.xcore.xbuffer.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let fast_heavy_mv = 1000 * (abs(@m.xheavy.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheavy.xloops.xcore.xfast.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
print m1_heavy_mv m2_heavy_mv m3_heavy_mv m4_heavy_mv fast_heavy_mv

* droop source, off at rest
let droop_light_ua = abs(@m.xlight.xloops.xassist.xmd.msky130_fd_pr__pfet_01v8[id]) * 1e6
let droop_heavy_ua = abs(@m.xheavy.xloops.xassist.xmd.msky130_fd_pr__pfet_01v8[id]) * 1e6
let droop_standing_ua = abs(@m.xheavy.xloops.xassist.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print droop_light_ua droop_heavy_ua droop_standing_ua

* release sink and pull-up, off at rest
let sink_light_ua = abs(@m.xlight.xloops.xassist.xmr.msky130_fd_pr__nfet_01v8[id]) * 1e6
let sink_heavy_ua = abs(@m.xheavy.xloops.xassist.xmr.msky130_fd_pr__nfet_01v8[id]) * 1e6
let pullup_light_ua = abs(@m.xlight.xloops.xassist.xmpu.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let pullup_heavy_ua = abs(@m.xheavy.xloops.xassist.xmpu.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print sink_light_ua sink_heavy_ua pullup_light_ua pullup_heavy_ua
.endc

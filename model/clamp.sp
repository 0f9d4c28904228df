* slow section's source-gate voltage at the gs clamp's current, for the model's limit on gs
.include header.spice
.include cells.spice
.include operating_point.spice

* the clamp's replica is 1/50 of the slow section on a 100 nA sink once the soft-start bypass closes, so it holds the slow section at 5 uA
vdd1 d1 0 dc {op_vd}
vgs1 gs1 0 dc {op_gs}
vout1 o1 0 dc {op_vout}
xslow1 d1 gs1 o1 ldo_pass_slow

.control
set num_threads=1
dc vgs1 0.3 2.0 1m
meas dc clamp_gs find v(gs1) when i(vout1)=5e-6
quit 0
.endc
.end

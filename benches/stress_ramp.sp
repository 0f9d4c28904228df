* ldo device voltages over a 1 us supply ramp from zero, EN on the supply, with the load on
.include ../spice/ldo.spice

.param iload=10m
.param rload={iload > 0 ? 1.4 / iload : 1e12}

vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
rsup sup vd 0.2
xdut vd 0 vr en vout vout ldo
vref vrs 0 dc 0.9 pwl(0 0 1u 0.9)
rref vrs vr 10k
ren sup en 1k
rload vout 0 {rload}

.control
tran 5n 30u 0 50n

meas tran vout_end find v(vout) at=30u
print vout_end

* a regulator parked away from 1.4 V after the ramp ran another sequence
* an if on a missing vector takes its else branch with only a warning, so the error is raised there
if abs(vout_end - 1.4) <= 0.07
else
  echo "Error: VOUT 29 us after the ramp is not at the designed operating point"
end
.endc

.include measure_stress.inc

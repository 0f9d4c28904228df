* ldo load step: settling of VOUT 10 us after the 0.1 to 10 mA step
.include ../spice/ldo.spice
.include loadstep_circuit.inc

* only the settled tail is read, so a 1 ns step is enough
.tran 1n 12u

.control
save v(vout)
run
set settle_node = vout
set settle_from = 11u
set settle_to = 12u
.endc

.include measure_settle.inc

.control
* a regulator parked away from 1.4 V would also hold still
meas tran step_before find v(vout) at=0.99u
if abs(step_before - 1.4) > 0.07 or abs(settle_end - 1.4) > 0.07
  echo "Error: VOUT before or after the step is not at the designed operating point"
end
.endc

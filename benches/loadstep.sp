* ldo load step: 0.1 to 10 mA with a 5 ns edge
.include ../spice/ldo.spice

.include loadstep_circuit.inc
.tran 0.2n 4u

.control
* the load current is saved for the datasheet curve only
save all @iload[current]
run
set droop_from = 1u
set droop_to = 4u
.endc

.include measure_droop.inc

.control
* a regulator parked away from 1.4 V would make every figure above meaningless
if abs(vout_before - 1.4) > 0.07
  echo "Error: VOUT before the step is not at the designed operating point"
end

* curve for the datasheet, on a 1 ns grid to keep the file small
set step_plot = $curplot
setplot new
let time = vector(4001) * 1n
setscale time
let vout = interpolate({$step_plot}.v(vout))
let iload = interpolate({$step_plot}.@iload[current])
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat vout iload
setplot $step_plot
.endc

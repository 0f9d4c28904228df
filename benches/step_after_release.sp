* ldo step after a release: 10 to 0.1 mA at 1 us, back to 10 mA gap later, 5 ns edges
.include ../spice/ldo.spice
.include load_circuit.inc

.param gap=1u
.csparam gap={gap}
iload vout 0 pwl(0 10m 1u 10m 1.005u 0.1m {1u + gap} 0.1m {1.005u + gap} 10m)

.control
* the run and the droop window both end 2 us after the step, at one printed time, because two separate sums can
* round apart and a find past the end of the run fails
save v(vout)
let run_end = 3u + gap
let step_time = 1u + gap
set run_end = "$&run_end"
tran 0.2n $run_end

* a regulator parked away from 1.4 V gets no window, so the droop below prints no figure
* an if on a missing vector takes its else branch with only a warning, so the error is raised there
meas tran release_vout find v(vout) at=0.99u
if abs(release_vout - 1.4) <= 0.07
  set droop_release = 1u
  set droop_from = "$&step_time"
  set droop_to = $run_end
else
  echo "Error: VOUT before the release is not at the designed operating point"
end
.endc

.include measure_droop.inc

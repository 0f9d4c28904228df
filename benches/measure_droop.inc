* droop of vout on a load step at droop_from, read on the transient that the including deck has run
.control
* a failed meas keeps an earlier value, so every result is cleared first
unlet droop_reference_time vout_before vout_min vout_end undershoot_mv settle_error_mv

let droop_reference_time = $droop_from - 10n
meas tran vout_before find v(vout) at=droop_reference_time
meas tran vout_min min v(vout) from=$droop_from to=$droop_to
meas tran vout_end find v(vout) at=$droop_to

let undershoot_mv = (vout_before - vout_min) * 1000
let settle_error_mv = (vout_end - vout_before) * 1000
print undershoot_mv settle_error_mv
.endc

* droop of vout on a load step at droop_from, read on the transient that the including deck has run, and with
* droop_release set, also against vout 10 ns before that earlier release, whichever fall is larger
.control
* a failed meas keeps an earlier value, so every result is cleared first
unlet droop_reference_time vout_before vout_min vout_end undershoot_mv settle_error_mv
unlet droop_lead release_reference_time vout_before_release droop_reference

define larger(first, second) (first + second + abs(first - second)) / 2

* a deck that leaves the window unset, for example after a failed operating-point check, gets no figure
if $?droop_from & $?droop_to
  let droop_reference_time = $droop_from - 10n
  meas tran vout_before find v(vout) at=droop_reference_time
  meas tran vout_min min v(vout) from=$droop_from to=$droop_to
  meas tran vout_end find v(vout) at=$droop_to

  * against the value before the release as well
  if $?droop_release
    let droop_lead = $droop_from - $droop_release
    if droop_lead > 0
      let release_reference_time = $droop_release - 10n
      meas tran vout_before_release find v(vout) at=release_reference_time
      let droop_reference = larger(vout_before, vout_before_release)
    else
      echo "Error: the release does not precede the step"
    end
  else
    let droop_reference = vout_before
  end

  let undershoot_mv = (droop_reference - vout_min) * 1000
  let settle_error_mv = (vout_end - vout_before) * 1000
  print undershoot_mv settle_error_mv
else
  echo "Error: the droop window is unset"
end
.endc

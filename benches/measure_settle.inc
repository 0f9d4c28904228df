* settling of v($settle_node) over settle_from to settle_to, read on the transient that the including deck has run,
* and with settle_edge set, the overshoot after that edge, the largest error and the deepest dip after the peak,
* each against the value 10 ns before the edge
.control
* a failed meas keeps an earlier value, so every result is cleared first
unlet settle_window settle_start settle_end settle_high settle_low settle_top settle_bottom settle_pp_mv

* the folds are arithmetic because an if on a missing vector takes its else branch with only a warning,
* while a missing operand here voids the let and leaves the figure unprinted
define larger(first, second) (first + second + abs(first - second)) / 2
define smaller(first, second) (first + second - abs(first - second)) / 2

* spread over the window
* max and min read 0 without failing on a window that is reversed or outside the run, so the window is checked
* for order and its ends are read with at=, which fails outside the run, and folded in
let settle_window = $settle_to - $settle_from
if settle_window > 0
  meas tran settle_start find v($settle_node) at=$settle_from
  meas tran settle_end find v($settle_node) at=$settle_to
  meas tran settle_high max v($settle_node) from=$settle_from to=$settle_to
  meas tran settle_low min v($settle_node) from=$settle_from to=$settle_to
  let settle_top = larger(settle_high, larger(settle_start, settle_end))
  let settle_bottom = smaller(settle_low, smaller(settle_start, settle_end))
  let settle_pp_mv = (settle_top - settle_bottom) * 1000
  print settle_pp_mv
else
  echo "Error: the settling window is unset or reversed"
end

* against the value before the edge
if $?settle_edge
  unlet settle_lead settle_reference_time settle_reference settle_peak overshoot_mv settle_error_mv
  unlet settle_peak_time settle_dip_low dip_mv
  let settle_lead = $settle_from - $settle_edge
  if settle_lead > 0
    let settle_reference_time = $settle_edge - 10n
    meas tran settle_reference find v($settle_node) at=settle_reference_time
    meas tran settle_peak max v($settle_node) from=$settle_edge to=$settle_to
    meas tran settle_peak_time max_at v($settle_node) from=$settle_edge to=$settle_to
    let overshoot_mv = (larger(settle_peak, settle_end) - settle_reference) * 1000
    let settle_error_mv = larger(settle_top - settle_reference, settle_reference - settle_bottom) * 1000
    print overshoot_mv settle_error_mv

    * dip from the peak on
    meas tran settle_dip_low min v($settle_node) from=settle_peak_time to=$settle_to
    let dip_mv = larger(0, settle_reference - smaller(settle_dip_low, settle_end)) * 1000
    print dip_mv
  else
    echo "Error: the settling window does not follow the edge"
  end
end
.endc

*ng_script
* ============================================================================
* overshoot.ctl : step overshoot of the rectified output
* ============================================================================
*
* Reads vout and measure_mode (see half_waves.ctl), the window of
* window.ctl, and
*
*   measure_step      start of the input edge, s                variable
*
* The level before the step is the mean of vout from the window start to
* measure_step, and the level after it the mean over the same length at the
* window end. Each level window, and the response from measure_step to the
* window end, must hold at least 100 samples. A level counts as settled
* when vout spans at most 0.5 % of the step's change inside its window,
* which also bounds the error of a sample mean. The step must move vout
* away from VREF in the mode's sign (up in mode 1, down in mode 2), and
* both levels must have that sign. Prints, with N the mode:
*
*   level_before_mN_mv    vout before the step, mV
*   level_after_mN_mv     vout after the step, mV
*   level_spread_mN_pct   larger span of vout in the two level windows,
*                         in % of the change
*   undershoot_mN_pct     greatest excursion of vout beyond the level before
*                         the step, against the step's direction, from the
*                         step start to the window end, in % of the change
*   overshoot_mN_pct      greatest excursion of vout beyond the level after
*                         the step, in the step's direction, over the same
*                         span, in % of the change
*   overshoot_pct         the same figure under the name of the row
*
* An excursion that does not occur reads 0.

.control
source mode.ctl
source window.ctl

* step time
if $?measure_step = 0
  echo "measure error: measure_step is not set"
  quit 1
end
unlet measure_step_at
let measure_step_at = $measure_step
set measure_found = "$?&measure_step_at"
if $measure_found = 0
  echo "measure error: measure_step is not a number"
  quit 1
end
let measure_span = measure_step_at - measure_t0
if measure_span le 0
  echo "measure error: measure_step $&measure_step_at s is not after the window start $&measure_t0 s"
  quit 1
end
if measure_t1 - measure_span le measure_step_at
  echo "measure error: the window ends at $&measure_t1 s, too early to hold a level window after the step at $&measure_step_at s"
  quit 1
end

* output
set measure_found = "$?&vout"
if $measure_found = 0
  echo "measure error: no vector vout in plot $curplot"
  quit 1
end
if vecmax(not (abs(vout) lt 1e30)) gt 0
  echo "measure error: vout holds a value that is not finite"
  quit 1
end

* windows
let measure_inside_before = (time ge measure_t0) and (time le measure_step_at)
let measure_inside_after = (time ge measure_t1 - measure_span) and (time le measure_t1)
let measure_inside_response = (time ge measure_step_at) and (time le measure_t1)
foreach measure_part before after response
  let measure_samples = mean(measure_inside_{$measure_part})*length(time)
  if measure_samples lt 100
    echo "measure error: the $measure_part window holds $&measure_samples samples, fewer than 100"
    quit 1
  end
end

* levels
foreach measure_part before after
  let measure_inside = measure_inside_{$measure_part}
  let measure_level_{$measure_part} = mean(vout*measure_inside)/mean(measure_inside)
  let measure_high = vecmax(vout*measure_inside - 1e30*(1 - measure_inside))
  let measure_low = -vecmax(-vout*measure_inside - 1e30*(1 - measure_inside))
  let measure_spread_{$measure_part} = measure_high - measure_low
  let measure_level = measure_level_{$measure_part}
  let measure_level_mv = 1000*measure_level
  if measure_sign*measure_level le 0
    echo "measure error: the level $measure_part the step is $&measure_level_mv mV, not of the sign of mode $measure_mode"
    quit 1
  end
end

* direction
let measure_change = measure_sign*(measure_level_after - measure_level_before)
if measure_change le 0
  let measure_before_mv = 1000*measure_level_before
  let measure_after_mv = 1000*measure_level_after
  echo "measure error: vout steps from $&measure_before_mv mV to $&measure_after_mv mV, against the direction of mode $measure_mode"
  quit 1
end

* settling
foreach measure_part before after
  let measure_spread_pct = 100*measure_spread_{$measure_part}/measure_change
  if measure_spread_pct gt 0.5
    echo "measure error: vout is not settled $measure_part the step, it spans $&measure_spread_pct % of the change, more than 0.5 %"
    quit 1
  end
end

* overshoot
let measure_peak = vecmax(measure_sign*vout*measure_inside_response - 1e30*(1 - measure_inside_response))
let measure_excess = measure_peak - measure_sign*measure_level_after
let measure_overshoot = 100*(measure_excess + abs(measure_excess))/2/measure_change
let measure_dip = vecmax(-measure_sign*vout*measure_inside_response - 1e30*(1 - measure_inside_response))
let measure_excess = measure_dip + measure_sign*measure_level_before
let measure_undershoot = 100*(measure_excess + abs(measure_excess))/2/measure_change

let measure_before_mv = 1000*measure_level_before
let measure_after_mv = 1000*measure_level_after
let measure_spread_larger = (measure_spread_before + measure_spread_after + abs(measure_spread_before - measure_spread_after))/2
let measure_spread_pct = 100*measure_spread_larger/measure_change
echo "level_before_m{$measure_mode}_mv = $&measure_before_mv"
echo "level_after_m{$measure_mode}_mv = $&measure_after_mv"
echo "level_spread_m{$measure_mode}_pct = $&measure_spread_pct"
echo "undershoot_m{$measure_mode}_pct = $&measure_undershoot"
echo "overshoot_m{$measure_mode}_pct = $&measure_overshoot"
echo "overshoot_pct = $&measure_overshoot"
.endc

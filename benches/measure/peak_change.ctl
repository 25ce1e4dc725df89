*ng_script
* ============================================================================
* peak_change.ctl : half-wave peaks against the reference run
* ============================================================================
*
* Reads vout, measure_mode, measure_start and measure_period (see
* half_waves.ctl and window.ctl), and the peaks that reference.ctl kept
* from an earlier run in the same mode, and prints:
*
*   peak_change_pct     100 |V - Vreference| / Vreference, first half-wave
*   peak_change_pct     the same, second half-wave

.control

* A step that makes no plot, such as a load that fails, leaves the previous
* plot current. The reference run would then read a change of 0 %, so its
* plot is refused.
set measure_found = "$?&measure_reference_run"
if $measure_found = 1
  echo "measure error: plot $curplot holds the reference run, not a run of its own"
  quit 1
end

source half_waves.ctl

* reference of the same mode
unlet measure_reference1 measure_reference2
if $measure_mode = 1
  if $?measure_reference2_m1
    let measure_reference1 = $measure_reference1_m1
    let measure_reference2 = $measure_reference2_m1
  end
end
if $measure_mode = 2
  if $?measure_reference2_m2
    let measure_reference1 = $measure_reference1_m2
    let measure_reference2 = $measure_reference2_m2
  end
end
set measure_found = "$?&measure_reference2"
if $measure_found = 0
  echo "measure error: no reference peaks of mode $measure_mode, reference.ctl has not run in this mode"
  quit 1
end

* A reference half-wave that half_waves.ctl took as 0 V leaves nothing to
* compare with, so the run is refused. The reference is copied before the
* test, because an if takes a vector named with braces as false.
foreach measure_half 1 2
  let measure_kept = measure_reference{$measure_half}
  if measure_kept le 0
    echo "measure error: the reference run of mode $measure_mode has no half-wave $measure_half of its sign"
    quit 1
  end
end

foreach measure_half 1 2
  let measure_change = 100*abs(measure_peak{$measure_half} - measure_reference{$measure_half})/measure_reference{$measure_half}
  echo "peak_change_pct = $&measure_change"
end
.endc

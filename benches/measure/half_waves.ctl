*ng_script
* ============================================================================
* half_waves.ctl : peaks of the two half-waves of vout
* ============================================================================
*
* Sourced by the measurement scripts, each of which reads, besides the
* window of window.ctl:
*
*   vout              v(vo) - v(vref), V                        vector
*   measure_mode      1 (MODE high) or 2                        variable
*
* and leaves measure_peak1 and measure_peak2 (vectors, V), the largest
* value of vout in mode 1, or of -vout in mode 2, over the first and the
* second half of the window. The input is positive in the first half.
*
* A half-wave must hold at least 100 samples, so that sampling lowers its
* peak by less than 0.02 %.
*
* A half-wave whose peak does not exceed its largest excursion of the other
* sign is missing or of the wrong sign. Its peak is taken as 0 V, so that
* every figure built on it fails its row, and a warning names it. When both
* half-waves are such, the run is one of the other mode, even where an
* offset lifts the output above zero at the crossings, and it is refused.

.control

source mode.ctl
source window.ctl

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

* peaks
foreach measure_half 1 2
  let measure_from = measure_t0 + ($measure_half - 1)*(measure_t1 - measure_t0)/2
  let measure_to = measure_from + (measure_t1 - measure_t0)/2
  let measure_inside = (time ge measure_from) and (time le measure_to)
  let measure_samples = mean(measure_inside)*length(measure_inside)
  if measure_samples lt 100
    echo "measure error: half-wave $measure_half holds $&measure_samples samples, fewer than 100"
    quit 1
  end

  let measure_peak = vecmax(measure_sign*vout*measure_inside - 1e30*(1 - measure_inside))
  let measure_other = vecmax(-measure_sign*vout*measure_inside - 1e30*(1 - measure_inside))
  let measure_found{$measure_half}_mv = 1000*measure_peak
  let measure_other{$measure_half}_mv = 1000*measure_other
  let measure_wrong = measure_peak le measure_other
  if measure_wrong
    let measure_peak = 0
  end
  let measure_wrong{$measure_half} = measure_wrong
  let measure_peak{$measure_half} = measure_peak
end

* half-waves of the wrong sign
* An if reads a vector named with braces as missing and takes it as false,
* so each flag is copied to measure_wrong before it is tested.
if measure_wrong1 and measure_wrong2
  echo "measure error: half-waves 1 and 2 are not of the sign of mode $measure_mode (peaks $&measure_found1_mv mV and $&measure_found2_mv mV, $&measure_other1_mv mV and $&measure_other2_mv mV of the other sign)"
  quit 1
end
foreach measure_half 1 2
  let measure_wrong = measure_wrong{$measure_half}
  if measure_wrong
    let measure_peak_mv = measure_found{$measure_half}_mv
    let measure_other_mv = measure_other{$measure_half}_mv
    echo "measure warning: half-wave $measure_half is not of the sign of mode $measure_mode (peak $&measure_peak_mv mV, $&measure_other_mv mV of the other sign), its peak is taken as 0 V"
  end
end

.endc

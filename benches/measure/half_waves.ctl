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
* peak by less than 0.02 %. Its peak must exceed its largest excursion of
* the other sign, which catches a run in the other mode even where an
* offset lifts the output above zero at the crossings.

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
  if measure_peak le measure_other
    let measure_peak_mv = 1000*measure_peak
    let measure_other_mv = 1000*measure_other
    echo "measure error: half-wave $measure_half is not of the sign of mode $measure_mode (peak $&measure_peak_mv mV, $&measure_other_mv mV of the other sign)"
    quit 1
  end
  let measure_peak{$measure_half} = measure_peak
end

.endc

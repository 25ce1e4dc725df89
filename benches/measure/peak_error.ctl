*ng_script
* ============================================================================
* peak_error.ctl : half-wave peaks against the ideal peak
* ============================================================================
*
* Reads vout, measure_mode, measure_start and measure_period (see
* half_waves.ctl and window.ctl) and
*
*   measure_ideal     ideal peak, V (1 kOhm times the input peak)   variable
*
* and prints, with N the mode:
*
*   peak1_mN_mv         peak of the first half-wave, mV
*   peak2_mN_mv         peak of the second half-wave, mV
*   peak_error_pct      100 |Vpeak - ideal| / ideal, first half-wave
*   peak_error_pct      the same, second half-wave

.control

* ideal peak
if $?measure_ideal = 0
  echo "measure error: measure_ideal is not set"
  quit 1
end
unlet measure_ideal_peak
let measure_ideal_peak = $measure_ideal
set measure_found = "$?&measure_ideal_peak"
if $measure_found = 0
  echo "measure error: measure_ideal is not a number"
  quit 1
end
if measure_ideal_peak le 0
  echo "measure error: measure_ideal is $measure_ideal V, not positive"
  quit 1
end

source half_waves.ctl

let measure_peak1_mv = 1000*measure_peak1
let measure_peak2_mv = 1000*measure_peak2
echo "peak1_m{$measure_mode}_mv = $&measure_peak1_mv"
echo "peak2_m{$measure_mode}_mv = $&measure_peak2_mv"

foreach measure_half 1 2
  let measure_error = 100*abs(measure_peak{$measure_half} - measure_ideal_peak)/measure_ideal_peak
  echo "peak_error_pct = $&measure_error"
end
.endc

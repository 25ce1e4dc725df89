*ng_script
* ============================================================================
* asymmetry.ctl : half-wave asymmetry of the rectified output
* ============================================================================
*
* Reads vout, measure_mode, measure_start and measure_period (see
* half_waves.ctl and window.ctl) and prints, with N the mode:
*
*   peak1_mN_mv         peak of the first half-wave, mV
*   peak2_mN_mv         peak of the second half-wave, mV
*   asymmetry_mN_pct    100 |Vp - Vn| / ((Vp + Vn)/2)

.control
source half_waves.ctl

let measure_peak1_mv = 1000*measure_peak1
let measure_peak2_mv = 1000*measure_peak2
let measure_asymmetry = 100*abs(measure_peak1 - measure_peak2)/((measure_peak1 + measure_peak2)/2)

echo "peak1_m{$measure_mode}_mv = $&measure_peak1_mv"
echo "peak2_m{$measure_mode}_mv = $&measure_peak2_mv"
echo "asymmetry_m{$measure_mode}_pct = $&measure_asymmetry"
.endc

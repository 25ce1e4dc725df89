*ng_script
* ============================================================================
* reference.ctl : half-wave peaks kept for peak_change.ctl
* ============================================================================
*
* Reads vout, measure_mode, measure_start and measure_period (see
* half_waves.ctl and window.ctl) on the reference run, keeps the two
* peaks in the variables measure_reference1_mN and measure_reference2_mN
* (V, six significant digits) for later runs of the same ngspice session,
* marks the plot with the vector measure_reference_run, and prints, with N
* the mode:
*
*   reference1_mN_mv    peak of the first half-wave, mV
*   reference2_mN_mv    peak of the second half-wave, mV
*
* A half-wave that half_waves.ctl takes as 0 V is kept as 0, which
* peak_change.ctl refuses.

.control
source half_waves.ctl

set measure_reference1_m{$measure_mode} = $&measure_peak1
set measure_reference2_m{$measure_mode} = $&measure_peak2
let measure_reference_run = 1

let measure_peak1_mv = 1000*measure_peak1
let measure_peak2_mv = 1000*measure_peak2
echo "reference1_m{$measure_mode}_mv = $&measure_peak1_mv"
echo "reference2_m{$measure_mode}_mv = $&measure_peak2_mv"
.endc

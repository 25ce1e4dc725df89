*ng_script
* ============================================================================
* supply.ctl : mean supply current over the input period
* ============================================================================
*
* Reads measure_start and measure_period (see window.ctl) and
*
*   isupply           current drawn from VDD, A, e.g. -i(vdd)      vector
*
* and prints:
*
*   supply_ua           mean of isupply over the window, uA
*
* The mean integrates isupply as a piecewise linear waveform, so window
* limits between samples are exact. A mean that is not positive is
* refused, because it shows isupply of the wrong sign.

.control
source window.ctl

* current
set measure_found = "$?&isupply"
if $measure_found = 0
  echo "measure error: no vector isupply in plot $curplot"
  quit 1
end
if vecmax(not (abs(isupply) lt 1e30)) gt 0
  echo "measure error: isupply holds a value that is not finite"
  quit 1
end

* charge at the window limits
let measure_charge = integ(isupply)
foreach measure_edge 0 1
  let measure_at = measure_t{$measure_edge}
  let measure_k = vecmax((time lt measure_at)*vector(length(time)))
  let measure_fraction = (measure_at - time[measure_k])/(time[measure_k + 1] - time[measure_k])
  let measure_current = isupply[measure_k] + measure_fraction*(isupply[measure_k + 1] - isupply[measure_k])
  let measure_q{$measure_edge} = measure_charge[measure_k] + (measure_at - time[measure_k])*(isupply[measure_k] + measure_current)/2
end

let measure_supply = 1e6*(measure_q1 - measure_q0)/(measure_t1 - measure_t0)
if measure_supply le 0
  echo "measure error: isupply has a mean of $&measure_supply uA, not positive"
  quit 1
end
echo "supply_ua = $&measure_supply"
.endc

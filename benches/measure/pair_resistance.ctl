*ng_script
* ============================================================================
* pair_resistance.ctl : R of the MA/MB pair from two drain points
* ============================================================================
*
* Reads, at two drain voltages in rising order, the vectors
*
*   pair_vo    VO minus VREF (V)
*   pair_ia    current of MA from VO into IN (A)
*   pair_ib    current of MB from VO into IP (A)
*
* and prints
*
*   r_ohm      (VO2 - VO1) / ((iA2 - iB2) - (iA1 - iB1))
*
* which is the resistance by the tuning servo's definition. A pair whose
* current difference does not rise with VO is refused, because the OTRA
* loop would then have the wrong sign.

.control

set measure_found = "$?&pair_vo"
if $measure_found = 0
  echo "measure error: vector pair_vo is missing"
  quit 1
end
set measure_found = "$?&pair_ia"
if $measure_found = 0
  echo "measure error: vector pair_ia is missing"
  quit 1
end
set measure_found = "$?&pair_ib"
if $measure_found = 0
  echo "measure error: vector pair_ib is missing"
  quit 1
end
let measure_length = length(pair_vo)
if measure_length ne 2
  echo "measure error: vector pair_vo holds $&measure_length values, not two"
  quit 1
end
let measure_length = length(pair_ia)
if measure_length ne 2
  echo "measure error: vector pair_ia holds $&measure_length values, not two"
  quit 1
end
let measure_length = length(pair_ib)
if measure_length ne 2
  echo "measure error: vector pair_ib holds $&measure_length values, not two"
  quit 1
end

let measure_rise = pair_vo[1] - pair_vo[0]
let measure_difference = (pair_ia[1] - pair_ib[1]) - (pair_ia[0] - pair_ib[0])
if measure_rise le 0
  echo "measure error: the drain points are not in rising order"
  quit 1
end
if measure_difference le 0
  echo "measure error: iA - iB does not rise with VO"
  quit 1
end
let measure_r = measure_rise/measure_difference

* a nan fails both comparisons
if (measure_r > 0) & (measure_r < 1e12)
  echo "r_ohm = $&measure_r"
else
  echo "measure error: R is $&measure_r, not a finite resistance"
  quit 1
end
.endc

*ng_script
* ============================================================================
* sizing_corner.ctl : sizing table corner of the running corner
* ============================================================================
*
* Reads the sizing table as vectors of equal length
*
*   corner_temp, corner_vdd    temperature (C) and supply (V) of each corner
*   corner_vb, corner_va       VB and VA of the setting at each corner (V)
*
* and the running corner as vectors
*
*   measure_temp, measure_vdd  temperature and supply of this run
*   measure_vb                 VB of the bench's replica of MB (V)
*
* The corner must match in temperature and supply. Where two corners do (ss
* and ff at -40 C, or at 125 C and 4.5 V), the one whose VB lies nearest the
* replica's is taken, and
* it must lie within measure_vb_tolerance (V, default 5 mV), so that a
* process that the table does not hold is refused rather than given another
* corner's VA. Sets measure_va and measure_vb_table and prints
*
*   corner_index         index of the corner in the table, from 0
*   corner_vb_error_mv   replica VB minus the table's VB, mV

.control

* inputs
set measure_found = "$?&corner_temp"
if $measure_found = 0
  echo "measure error: vector corner_temp is missing"
  quit 1
end
set measure_found = "$?&corner_vdd"
if $measure_found = 0
  echo "measure error: vector corner_vdd is missing"
  quit 1
end
set measure_found = "$?&corner_vb"
if $measure_found = 0
  echo "measure error: vector corner_vb is missing"
  quit 1
end
set measure_found = "$?&corner_va"
if $measure_found = 0
  echo "measure error: vector corner_va is missing"
  quit 1
end
set measure_found = "$?&measure_temp"
if $measure_found = 0
  echo "measure error: vector measure_temp is missing"
  quit 1
end
set measure_found = "$?&measure_vdd"
if $measure_found = 0
  echo "measure error: vector measure_vdd is missing"
  quit 1
end
set measure_found = "$?&measure_vb"
if $measure_found = 0
  echo "measure error: vector measure_vb is missing"
  quit 1
end
let measure_count = length(corner_temp)
let measure_length = length(corner_vdd)
if measure_length ne measure_count
  echo "measure error: vector corner_vdd holds $&measure_length values, corner_temp $&measure_count"
  quit 1
end
let measure_length = length(corner_vb)
if measure_length ne measure_count
  echo "measure error: vector corner_vb holds $&measure_length values, corner_temp $&measure_count"
  quit 1
end
let measure_length = length(corner_va)
if measure_length ne measure_count
  echo "measure error: vector corner_va holds $&measure_length values, corner_temp $&measure_count"
  quit 1
end
let measure_length = length(measure_temp)
if measure_length ne 1
  echo "measure error: vector measure_temp holds $&measure_length values, not one"
  quit 1
end
let measure_length = length(measure_vdd)
if measure_length ne 1
  echo "measure error: vector measure_vdd holds $&measure_length values, not one"
  quit 1
end
let measure_length = length(measure_vb)
if measure_length ne 1
  echo "measure error: vector measure_vb holds $&measure_length values, not one"
  quit 1
end
let measure_tolerance = 5m
if $?measure_vb_tolerance
  let measure_tolerance = $measure_vb_tolerance
end

* a nan fails both comparisons
if (measure_vb > -100) & (measure_vb < 100)
else
  echo "measure error: the replica gives VB = $&measure_vb V, not a number"
  quit 1
end

* nearest VB among the corners at this temperature and supply
let measure_best = -1
let measure_best_error = 1e30
let measure_index = 0
while measure_index < measure_count
  let measure_dt = abs(corner_temp[measure_index] - measure_temp)
  let measure_dv = abs(corner_vdd[measure_index] - measure_vdd)
  let measure_error = abs(corner_vb[measure_index] - measure_vb)
  if (measure_dt < 0.5) & (measure_dv < 1m) & (measure_error < measure_best_error)
    let measure_best = measure_index
    let measure_best_error = measure_error
  end
  let measure_index = measure_index + 1
end

if measure_best < 0
  echo "measure error: the sizing table holds no corner at $&measure_temp C and $&measure_vdd V"
  quit 1
end
let measure_vb_table = corner_vb[measure_best]
let measure_va = corner_va[measure_best]
let measure_vb_error_mv = 1000*(measure_vb - measure_vb_table)
if measure_best_error > measure_tolerance
  echo "measure error: the replica gives VB = $&measure_vb V, $&measure_vb_error_mv mV from the nearest corner of the table at $&measure_temp C and $&measure_vdd V"
  quit 1
end

echo "corner_index = $&measure_best"
echo "corner_vb_error_mv = $&measure_vb_error_mv"
.endc

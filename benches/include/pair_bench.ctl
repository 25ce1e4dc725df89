*ng_script
* ============================================================================
* pair_bench.ctl : corner, VA, VB and both drain points of a pair
* ============================================================================
* Sourced by the pair decks after they set sourcepath to benches/measure.
* The deck gives the .csparam values table_vdd, table_step and, for every
* sizing corner C, table_vb_C and table_va_C of its own pair.

.control
* corners in the order of the sizing
compose corner_temp values 27 125 (-40) (-40) 125 125
compose corner_vdd  values 5.0 5.0 5.0 5.0 4.5 4.5
let corner_vb = vector(6)
let corner_va = vector(6)
let index = 0
foreach corner tt ss_hot ff_cold ss_cold ff_hot_4v5 ss_hot_4v5
  let corner_vb[index] = table_vb_{$corner}
  let corner_va[index] = table_va_{$corner}
  let index = index + 1
end

* corner of this run
op
let measure_temp = v(temperature)
let measure_vdd = table_vdd
let measure_vb = v(replica)
source sizing_corner.ctl
alter vva dc = $&measure_va
alter vvb dc = $&measure_vb_table
echo "va_applied = $&measure_va"
echo "vb_applied = $&measure_vb_table"

* both drain points
let low = -table_step
let high = table_step
let span = 2*table_step
dc vvo $&low $&high $&span
let pair_vo = v(vo) - v(vref)
let pair_ia = i(vin)
let pair_ib = i(vip)
source pair_resistance.ctl
.endc

MOS resistor pair at the 1 kOhm setting
* ============================================================================
* mos_resistor.spice : R of the MA/MB pair at VO = VREF +- 10 mV
* ============================================================================

.param vdd=5.0
.param pair_step=10m

.include ../include/sizing.spice

* supplies and virtual grounds
vdd        vdd   0     {vdd}
vref       vref  0     {vdd/2}
vvo        vo    vref  0
vin        in    vref  0
vip        ip    vref  0
vva        va    0     0
vvb        vb    0     0

xdut  vo  in  ip  va  vb  vref  vdd  0  mos_resistor

* replica of MB, which tells ss from ff at one temperature
ireplica   vdd   replica  {vb_replica_current_1k}
xreplica1  replica  replica  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xreplica2  replica  replica  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xreplica3  replica  replica  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xreplica4  replica  replica  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1

* temperature of the run
btemperature  temperature  0  v=temper
rtemperature  temperature  0  1

* sizing table
.csparam table_vdd={vdd} table_step={pair_step}
.csparam table_vb_tt={vb_1k_tt}                 table_va_tt={va_1k_tt}
.csparam table_vb_ss_hot={vb_1k_ss_hot}         table_va_ss_hot={va_1k_ss_hot}
.csparam table_vb_ff_cold={vb_1k_ff_cold}       table_va_ff_cold={va_1k_ff_cold}
.csparam table_vb_ss_cold={vb_1k_ss_cold}       table_va_ss_cold={va_1k_ss_cold}
.csparam table_vb_ff_hot_4v5={vb_1k_ff_hot_4v5} table_va_ff_hot_4v5={va_1k_ff_hot_4v5}
.csparam table_vb_ss_hot_4v5={vb_1k_ss_hot_4v5} table_va_ss_hot_4v5={va_1k_ss_hot_4v5}

.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/measure )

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

.end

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

source $ROOT/benches/include/pair_bench.ctl
.endc

.end

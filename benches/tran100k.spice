Rectifier asymmetry and supply current at 100 kHz
* ============================================================================
* tran100k.spice : half-wave asymmetry and supply current at 100 kHz
* ============================================================================

.param vdd=5.0
.param input_peak=100u input_frequency=100k

.include include/sizing.spice
.include include/rectifier_bench.spice

iin   vref     iin      sin(0 {input_peak} {input_frequency} 0 0 0)

xdut  vdd_dut  0  iin  vo  vref  va  vb  mode  ibias  otra_rect

.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/measure )
set measure_start = 10u
set measure_period = 10u

foreach mode 1 2
  if $mode = 2
    alter vmode dc=0
  end
  tran 40n 20u 0 40n

  let vout = v(vo) - v(vref)
  let isupply = -i(vdd_dut)
  set measure_mode = $mode
  source asymmetry.ctl
  source supply.ctl
  source $ROOT/benches/include/bench_readout.ctl
end
.endc

.end

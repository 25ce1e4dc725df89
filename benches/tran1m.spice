Rectifier peaks at 1 MHz against 100 kHz
* ============================================================================
* tran1m.spice : 1 MHz peaks against the 100 kHz reference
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
set measure_ideal = 100m

foreach mode 1 2
  if $mode = 2
    alter vmode dc=0
  end
  set measure_mode = $mode

  * reference at 100 kHz
  alter @iin[sin] = [ 0 100u 100k 0 0 0 ]
  tran 40n 20u 0 40n
  let vout = v(vo) - v(vref)
  set measure_start = 10u
  set measure_period = 10u
  source reference.ctl
  source $ROOT/benches/include/bench_readout.ctl

  * 1 MHz
  alter @iin[sin] = [ 0 100u 1meg 0 0 0 ]
  tran 4n 2u 0 4n
  let vout = v(vo) - v(vref)
  set measure_start = 1u
  set measure_period = 1u
  source peak_change.ctl
  source peak_error.ctl
  source $ROOT/benches/include/bench_readout.ctl
end
.endc

.end

Rectifier step response from 10 uA to 60 uA
* ============================================================================
* step.spice : overshoot of VO for a 10 uA to 60 uA input step
* ============================================================================

.param vdd=5.0

.include include/sizing.spice
.include include/rectifier_bench.spice

* A 2 ns edge, as from a pulse generator through a resistor, is short
* against the loop's rise time (crossover 2 to 5 MHz), so VO shows the loop's
* full step response. A 0.5 ns edge reads the same overshoot within 0.01
* points, and a 20 ns edge reads less (2.7 % against 4.5 % at ss_hot).
iin   vref     iin      pwl(0 10u 200n 10u 202n 60u)

xdut  vdd_dut  0  iin  vo  vref  va  vb  mode  ibias  otra_rect

* The level after the step is the mean from 1.0 to 1.2 us after it. Mode 1
* settles with a tail of about 1.7 us at tt, which leaves that level up to
* 0.2 % of the change short of its final value, so the overshoot reads high
* by as much.
.control
set num_threads=1
setcs sourcepath = ( $ROOT/benches/measure )
set measure_start = 0
set measure_step = 200n
set measure_period = 1.4u

foreach mode 1 2
  if $mode = 2
    alter vmode dc=0
  end
  tran 1n 1.4u 0 1n

  let vout = v(vo) - v(vref)
  set measure_mode = $mode
  source overshoot.ctl
  source $ROOT/benches/include/bench_readout.ctl
end
.endc

.end

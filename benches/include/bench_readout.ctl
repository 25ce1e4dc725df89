*ng_script
* ============================================================================
* bench_readout.ctl : VA, VB and bench currents of a rectifier run
* ============================================================================

.control
source window.ctl

* tuning
meas tran va_applied avg v(va) from=$&measure_t0 to=$&measure_t1
meas tran vb_applied avg v(vb) from=$&measure_t0 to=$&measure_t1

* The servo's drains are ideal sources on VREF, so its share is the current
* into its drains at VREF + 10 mV, which no supply pin carries.
let readout_servo = -1e6*i(vdrain_high)
let readout_replica = 1e6*i(vreplica)
let readout_clamp = 1e6*(abs(i(vclamp_high)) + abs(i(vclamp_low)))

* IIN sits at a diode node, not at VREF, so the 1 GOhm shunt takes a little
* of the input. One volt across it is 1 nA.
let readout_shunt = abs(v(iin) - v(vref))
meas tran servo_ua avg readout_servo from=$&measure_t0 to=$&measure_t1
meas tran replica_ua avg readout_replica from=$&measure_t0 to=$&measure_t1
meas tran clamp_ua max readout_clamp from=$&measure_t0 to=$&measure_t1
meas tran shunt_na max readout_shunt from=$&measure_t0 to=$&measure_t1
.endc

Gain node capacitance of mos_cap
* ============================================================================
* mos_cap.spice : small-signal capacitance of TOP to VSS
* ============================================================================

.param vdd=5.0

xdut  top  0  mos_cap

* gate at VREF, 1 V AC
vtop  top  0  dc {vdd/2}  ac 1

.control
set num_threads=1

* capacitance from the quadrature current
ac lin 1 1meg 1meg
let cap_pf = -imag(i(vtop))/(2*pi*real(frequency))*1e12
echo "cap_pf = $&cap_pf"
.endc

.end

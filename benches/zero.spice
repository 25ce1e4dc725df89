Rectifier offset at zero input current
* ============================================================================
* zero.spice : VO offset at zero input, both modes
* ============================================================================

.param vdd=5.0

.include include/sizing.spice
.include include/rectifier_bench.spice

iin   vref     iin      dc 0

xdut  vdd_dut  0  iin  vo  vref  va  vb  mode  ibias  otra_rect

.control
set num_threads=1

foreach mode 1 2
  if $mode = 2
    alter vmode dc=0
  end
  op

  let offset = 1000*(v(vo) - v(vref))
  let va_applied = v(va)
  let vb_applied = v(vb)
  let supply = -1e6*i(vdd_dut)
  echo "offset_m{$mode}_mv = $&offset"
  echo "va_m{$mode}_applied = $&va_applied"
  echo "vb_m{$mode}_applied = $&vb_applied"
  echo "supply_m{$mode}_ua = $&supply"
end
.endc

.end

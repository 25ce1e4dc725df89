Rectifier input-referred noise at +50 uA
* ============================================================================
* noise.spice : input-referred noise of otra_rect at +50 uA DC
* ============================================================================

.param vdd=5.0
.param input_dc=50u

* ngspice's .noise refuses the KLU solver that signoff/taftile.toml selects
* for every deck, so this deck goes back to Sparse 1.3.
.options sparse

.include include/sizing.spice
.include include/rectifier_bench.spice

* ----------------------------------------------------------------------------
* DUT on noiseless VA and VB sources
* ----------------------------------------------------------------------------

* The servo and the VB replica of the bench stay in the deck but drive only
* their own nodes va and vb. Their settled voltages are copied onto these
* two sources after the first operating point, so the DUT sees the bench's
* tuning without the noise of either loop.
xdut    vdd_dut  0  iin  vo  vref  va_dut  vb_dut  mode  ibias  otra_rect
vva_dut va_dut   0  {va_1k_tt}
vvb_dut vb_dut   0  {vb_1k_tt}

* input at the noise point
idc     vref     iin  {input_dc}

.control
set num_threads=1
set filetype=ascii

* tuning
op
alter vva_dut dc = v(va)
alter vvb_dut dc = v(vb)
let va_settled = v(va)
let vb_settled = v(vb)
echo "va_applied = $&va_settled"
echo "vb_applied = $&vb_settled"

foreach mode 1 2
  if $mode = 2
    alter vmode dc=0
  end

  * operating point at +50 uA
  op
  let output = 1000*(v(vo) - v(vref))
  echo "output_m{$mode}_mv = $&output"

  * transfers from IIN, VA and VB to VO
  alter idc ac = 1
  ac dec 20 1k 1meg
  set transfer_iin = $curplot
  alter idc ac = 0
  alter vva_dut ac = 1
  ac dec 20 1k 1meg
  set transfer_va = $curplot
  alter vva_dut ac = 0
  alter vvb_dut ac = 1
  ac dec 20 1k 1meg
  alter vvb_dut ac = 0
  let transfer_vb = v(vo) - v(vref)
  let transfer_va = {$transfer_va}.v(vo) - {$transfer_va}.v(vref)
  let transfer_iin = {$transfer_iin}.v(vo) - {$transfer_iin}.v(vref)
  write transfer_m{$mode}.raw transfer_iin transfer_va transfer_vb
  echo "noise transfers written: mode $mode, transfer_m{$mode}.raw"

  * device lines
  noise v(vo, vref) idc dec 20 1k 1meg 1
  write noise_m{$mode}.raw
  echo "noise table written: mode $mode, noise_m{$mode}.raw"
end
.endc

.end

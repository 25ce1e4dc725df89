* ============================================================================
* rectifier_bench.spice : supplies, input, load and tuning of otra_rect
* ============================================================================
* Included after sizing.spice. The deck gives the input source iin, from
* vref into node iin.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd_dut    vdd_dut   0         {vdd}
vbench     bench     0         {vdd}
vref       vref      0         {vdd/2}
vmode      mode      0         {vdd}
ibias      vdd_dut   ibias     10u

* ----------------------------------------------------------------------------
* Input and load
* ----------------------------------------------------------------------------

rshunt     iin       vref      1g

* Clamps at 0.5 V beyond each rail. eg and xti are zero because with n = 0.1
* the saturation current would otherwise grow by more than e^100 at 125 C.
vclamp_high  clamp_high  bench  0.5
vclamp_low   clamp_low   0      -0.5
dclamp_high  iin         clamp_high  clamp
dclamp_low   clamp_low   iin         clamp
.model clamp d (is=1e-14 n=0.1 eg=0 xti=0)

cload      vo        vref      2p
rload      vo        vref      100k

* ----------------------------------------------------------------------------
* VB replica of MB
* ----------------------------------------------------------------------------

vreplica   bench     replica   0
ireplica   replica   vb        {vb_replica_current_1k}
xreplica1  vb  vb  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xreplica2  vb  vb  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xreplica3  vb  vb  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xreplica4  vb  vb  vref  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1

* ----------------------------------------------------------------------------
* VA tuning servo
* ----------------------------------------------------------------------------

.param servo_step=10m servo_ohms=1k servo_gain=1e8
.param va_limit={vdd - 0.25}

* drain points at VREF + 10 mV and VREF - 10 mV
vdrain_high  drain_high  vref  {servo_step}
vdrain_low   drain_low   vref  {-servo_step}

* MA and MB at VREF + 10 mV, sources read by 0 V meters
xservo_a_high1  drain_high  va  source_a_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_a_high2  drain_high  va  source_a_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_a_high3  drain_high  va  source_a_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_a_high4  drain_high  va  source_a_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_high1  drain_high  vb  source_b_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_high2  drain_high  vb  source_b_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_high3  drain_high  vb  source_b_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_high4  drain_high  vb  source_b_high  vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
vsense_a_high   source_a_high  vref  0
vsense_b_high   source_b_high  vref  0

* MA and MB at VREF - 10 mV
xservo_a_low1   drain_low   va  source_a_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_a_low2   drain_low   va  source_a_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_a_low3   drain_low   va  source_a_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_a_low4   drain_low   va  source_a_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_low1   drain_low   vb  source_b_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_low2   drain_low   vb  source_b_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_low3   drain_low   vb  source_b_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
xservo_b_low4   drain_low   vb  source_b_low   vref  sky130_fd_pr__nfet_g5v0d10v5  W={mr_unit_w}  L={mr_l}  nf=1
vsense_a_low    source_a_low   vref  0
vsense_b_low    source_b_low   vref  0

* The amplifier is centred on the sizing table's VA for 1 kOhm. The deck is
* not told the corner's name, so the entry is chosen by temperature and
* supply: ss_hot above 100 C (ss_hot_4v5 below 4.75 V), ff_cold below 0 C
* and tt otherwise. The operating point solves the loop from there, because
* the replicas never see the DUT.
bservo  servo_out  0  v = max(0, min(va_limit,
+   (temper > 100 ? (vdd < 4.75 ? va_1k_ss_hot_4v5 : va_1k_ss_hot) : (temper < 0 ? va_1k_ff_cold : va_1k_tt))
+   - servo_gain*(((i(vsense_a_high) - i(vsense_b_high)) - (i(vsense_a_low) - i(vsense_b_low)))/2 - servo_step/servo_ohms)))
rservo  servo_out  va  1k
cservo  va         0   100p

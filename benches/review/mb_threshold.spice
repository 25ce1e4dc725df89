MB threshold at the MOS resistor bias
* ============================================================================
* mb_threshold.spice : threshold of MB at the pair's bias
* ============================================================================

.include corner.spice

.param vdd=5.0 vref={vdd/2} step=10m

* bias
vvb   vb   0   4.1
vvo   vo   0   {vref+step}
vip   ip   0   {vref}

xmb   vo   vb  ip  0  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1

.control
op
let vth = @m.xmb.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "vth       $&vth"
.endc

.end

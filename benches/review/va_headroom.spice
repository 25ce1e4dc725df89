MOS resistor VA for 1 kOhm and 0.5 kOhm
* ============================================================================
* va_headroom.spice : VA of the MA/MB pair against VDD headroom
* ============================================================================

.include corner.spice

.param vdd=5.0 vref={vdd/2} step=10m
.csparam limit={vdd-0.25}
.csparam step={step}

* gates
vvb   vb   0   {vb}
vvd   va   vb  0.5

* drains at VREF + 10 mV and VREF - 10 mV
vop   op   0   {vref+step}
von   on   0   {vref-step}

* virtual grounds
vinp  inp  0   {vref}
vipp  ipp  0   {vref}
vinn  inn  0   {vref}
vipn  ipn  0   {vref}

* MA from VO to IN, MB from VO to IP
xmap  op   va  inp  0  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1
xmbp  op   vb  ipp  0  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1
xman  on   va  inn  0  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1
xmbn  on   vb  ipn  0  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1

* second pair with VO at VREF, for the small-signal cross-check
voz   oz   0   {vref}
viz   iz   0   {vref}
xmaz  oz   va  iz   0  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1
xmbz  oz   vb  iz   0  sky130_fd_pr__nfet_g5v0d10v5  w=20  l=1

.control
* Sweep VA - VB from 50 mV so that the pole of R at VA = VB stays out of
* the sweep, where it would fake a crossing.
dc vvd 0.05 2.5 1m

* R from the current difference, averaged over both drain points
let rpair = 2*step/((i(vinp) - i(vipp)) - (i(vinn) - i(vipn)))
let vgate = v(va)

meas dc va_1k    find vgate when rpair=1000
meas dc va_500   find vgate when rpair=500
meas dc r_limit  find rpair when vgate=$&limit
let vb_set = v(vb)[0]
echo "vb        $&vb_set"
echo "limit     $&limit"
echo "va_1k     $&va_1k"
echo "va_500    $&va_500"
echo "r_limit   $&r_limit"

* Cross-check by a second method: at the 1 kOhm gate voltage, R is also the
* inverse of the difference of the two output conductances at VDS = 0.
let vd_1k = va_1k - vb_set
alter vvd = $&vd_1k
op
let r_gds = 1/(@m.xmaz.msky130_fd_pr__nfet_g5v0d10v5[gds] - @m.xmbz.msky130_fd_pr__nfet_g5v0d10v5[gds])

echo "r_gds_1k  $&r_gds"
.endc

.end

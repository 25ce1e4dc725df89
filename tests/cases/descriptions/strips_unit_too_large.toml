# ============================================================================
# strips_unit_too_large.toml : units no tap strip can hold
# ============================================================================
# Each unit diffusion is 34.5 um wide and 40 um high, so its middle lies
# more than 15 um from any tap contact beside, above or below it.

kind    = "nfet_g5v0d10v5"
w       = 40.0
l       = 4.0
fingers = 8
bulk    = "VSS"
ports   = ["IN", "OUT", "VSS"]
pattern = "abba"

[devices.A]
d     = "IN"
g     = "IN"
s     = "VSS"
units = 2

[devices.B]
d     = "OUT"
g     = "IN"
s     = "VSS"
units = 2

[dummies]
ends = 1

[guard_ring]
type  = "substrate"
width = 0.34

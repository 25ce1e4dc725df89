# ============================================================================
# well_on_substrate_ring.toml : n-well net given to a substrate ring
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 4.0
l       = 1.0
bulk    = "VREF"
ports   = ["VO", "IN", "IP", "VA", "VB", "VREF", "VDD", "VSS"]
pattern = "abba"

[devices.A]
d     = "VO"
g     = "VA"
s     = "IN"
units = 2

[devices.B]
d     = "VO"
g     = "VB"
s     = "IP"
units = 2

[dummies]
ends = 1

[guard_ring]
type  = "substrate"
width = 0.34
well  = "VDD"

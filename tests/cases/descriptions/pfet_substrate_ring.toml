# ============================================================================
# pfet_substrate_ring.toml : p array given a substrate ring
# ============================================================================

kind    = "pfet_g5v0d10v5"
w       = 5.0
l       = 2.0
fingers = 1
bulk    = "VDD"
ports   = ["IN", "OUT", "VDD"]
pattern = "abba"

[devices.A]
d     = "IN"
g     = "IN"
s     = "VDD"
units = 2

[devices.B]
d     = "OUT"
g     = "IN"
s     = "VDD"
units = 2

[guard_ring]
type  = "substrate"
width = 0.34

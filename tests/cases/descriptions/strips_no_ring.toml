# ============================================================================
# strips_no_ring.toml : n mirror without a guard ring
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 5.0
l       = 2.0
fingers = 1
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

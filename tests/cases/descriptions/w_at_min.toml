# ============================================================================
# w_at_min.toml : finger width at the kit minimum
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 0.42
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

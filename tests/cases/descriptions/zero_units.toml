# ============================================================================
# zero_units.toml : device with no unit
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
units = 0

[devices.B]
d     = "OUT"
g     = "IN"
s     = "VSS"
units = 2

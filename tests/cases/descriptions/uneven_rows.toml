# ============================================================================
# uneven_rows.toml : units that do not divide over the rows
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 5.0
l       = 2.0
fingers = 1
bulk    = "VSS"
ports   = ["IN", "OUT", "VSS"]
pattern = "interdigitated"
rows    = 2

[devices.A]
d     = "IN"
g     = "IN"
s     = "VSS"
units = 3

[devices.B]
d     = "OUT"
g     = "IN"
s     = "VSS"
units = 4

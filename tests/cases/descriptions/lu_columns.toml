# ============================================================================
# lu_columns.toml : one row of tall n units, held by a column strip
# ============================================================================
# Each unit is 32 um high, so the middle of the row lies too far from the
# top and bottom of the ring in y and only a strip between columns can
# reach it.

kind    = "nfet_g5v0d10v5"
w       = 32.0
l       = 2.0
fingers = 4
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
width = 0.29

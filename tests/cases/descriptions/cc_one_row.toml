# ============================================================================
# cc_one_row.toml : common centroid asked of one row
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 5.0
l       = 2.0
bulk    = "VSS"
ports   = ["IN", "DA", "DB", "VSS"]
pattern = "common_centroid"
rows    = 1

[devices.A]
d     = "DA"
g     = "IN"
s     = "VSS"
units = 4

[devices.B]
d     = "DB"
g     = "IN"
s     = "VSS"
units = 4

[dummies]
ends = 1

[guard_ring]
type  = "substrate"
width = 0.34

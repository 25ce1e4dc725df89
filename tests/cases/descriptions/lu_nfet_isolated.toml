# ============================================================================
# lu_nfet_isolated.toml : large n array in an isolated p-well
# ============================================================================
# The isolated counterpart of lu_nfet_substrate, held to LU.2.1 by p-tap
# strips inside the deep n-well.

kind    = "nfet_g5v0d10v5"
w       = 7.0
l       = 2.0
fingers = 3
bulk    = "VB"
ports   = ["DA", "DB", "DC", "G", "S", "VB", "VDD", "VSS"]
pattern = "common_centroid"
rows    = 4

[devices.A]
d     = "DA"
g     = "G"
s     = "S"
units = 4

[devices.B]
d     = "DB"
g     = "G"
s     = "S"
units = 4

[devices.C]
d     = "DC"
g     = "G"
s     = "S"
units = 12

[dummies]
ends = 1

[guard_ring]
type      = "isolated"
width     = 0.29
well      = "VDD"
substrate = "VSS"

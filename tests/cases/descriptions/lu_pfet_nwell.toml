# ============================================================================
# lu_pfet_nwell.toml : large p array in an n-well ring
# ============================================================================
# The p counterpart of lu_nfet_substrate, held to LU.3 by n-tap strips.

kind    = "pfet_g5v0d10v5"
w       = 7.0
l       = 2.0
fingers = 3
bulk    = "VDD"
ports   = ["DA", "DB", "DC", "G", "S", "VDD"]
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
type  = "nwell"
width = 0.29

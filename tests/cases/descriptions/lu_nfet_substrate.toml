# ============================================================================
# lu_nfet_substrate.toml : large n array in a substrate ring (issue 12)
# ============================================================================
# Built and passing the layout check, yet refused by the kit's DRC with 28
# LU.2 items until tap strips were drawn.

kind    = "nfet_g5v0d10v5"
w       = 7.0
l       = 2.0
fingers = 3
bulk    = "VSS"
ports   = ["DA", "DB", "DC", "G", "S", "VSS"]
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
type  = "substrate"
width = 0.29

# ============================================================================
# strips_antisymmetric_rows.toml : explicit row that mirrors A onto B
# ============================================================================
# B A A B C A B B A: each unit of A mirrors onto one of B, so the centroids
# of A and B meet on the centre unit C only while the units are evenly
# spaced. The pair of column strips that would be enough for the latch-up
# rule moves them 0.39 um apart, so four strips are drawn.

kind    = "nfet_g5v0d10v5"
w       = 32.0
l       = 2.0
fingers = 2
bulk    = "VSS"
ports   = ["DA", "DB", "DC", "G", "S", "VSS"]
pattern = ["BAABCABBA"]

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
units = 1

[dummies]
ends = 1

[guard_ring]
type  = "substrate"
width = 0.34

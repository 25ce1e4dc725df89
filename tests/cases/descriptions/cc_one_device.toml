# ============================================================================
# cc_one_device.toml : common centroid with one device
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 5.0
l       = 2.0
bulk    = "VSS"
ports   = ["IN", "DA", "VSS"]
pattern = "common_centroid"
rows    = 2

[devices.A]
d     = "DA"
g     = "IN"
s     = "VSS"
units = 4

[dummies]
ends = 1

[guard_ring]
type  = "substrate"
width = 0.34

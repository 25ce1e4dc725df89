# ============================================================================
# letter_without_device.toml : pattern letter C with no device
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 5.0
l       = 2.0
fingers = 1
bulk    = "VSS"
ports   = ["IN", "OUT", "VSS"]
pattern = ["ABBA", "BACA"]

[devices.A]
d     = "IN"
g     = "IN"
s     = "VSS"
units = 4

[devices.B]
d     = "OUT"
g     = "IN"
s     = "VSS"
units = 3

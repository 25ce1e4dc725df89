# ============================================================================
# mos_resistor.toml : MA/MB pair read as common_centroid
# ============================================================================
# The MA/MB pair of cells/mos_resistor.toml under the common_centroid
# keyword, so that the layout check proves the whole array at once.

kind    = "nfet_g5v0d10v5"
w       = 4.0
l       = 1.0
fingers = 1
bulk    = "VREF"
ports   = ["VO", "IN", "IP", "VA", "VB", "VREF", "VDD", "VSS"]
pattern = "common_centroid"
rows    = 2

[devices.A]
d     = "VO"
g     = "VA"
s     = "IN"
units = 4

[devices.B]
d     = "VO"
g     = "VB"
s     = "IP"
units = 4

[dummies]
ends = 1

[guard_ring]
type      = "isolated"
width     = 0.34
well      = "VDD"
substrate = "VSS"

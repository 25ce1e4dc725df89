# ============================================================================
# mos_resistor.toml : MA/MB pair with B wired as A
# ============================================================================
# Device B has the nets of device A, so the two resolve to one
# identity and the layout check must refuse the pair.

kind    = "nfet_g5v0d10v5"
w       = 4.0
l       = 1.0
fingers = 1
bulk    = "VREF"
ports   = ["VO", "IN", "IP", "VA", "VB", "VREF", "VDD", "VSS"]
pattern = "abba"
rows    = 2

[devices.A]
d     = "VO"
g     = "VA"
s     = "IN"
units = 4

[devices.B]
d     = "VO"
g     = "VA"
s     = "IN"
units = 4

[dummies]
ends = 1

[guard_ring]
type      = "isolated"
width     = 0.34
well      = "VDD"
substrate = "VSS"

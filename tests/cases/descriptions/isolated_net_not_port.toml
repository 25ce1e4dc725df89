# ============================================================================
# isolated_net_not_port.toml : isolated ring net missing from the ports
# ============================================================================

kind    = "nfet_g5v0d10v5"
w       = 4.0
l       = 1.0
bulk    = "VREF"
ports   = ["VO", "IN", "IP", "VA", "VB", "VREF", "VDD"]
pattern = "abba"

[devices.A]
d     = "VO"
g     = "VA"
s     = "IN"
units = 2

[devices.B]
d     = "VO"
g     = "VB"
s     = "IP"
units = 2

[dummies]
ends = 1

[guard_ring]
type      = "isolated"
width     = 0.34
well      = "VDD"
substrate = "VSS"

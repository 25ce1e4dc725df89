# ============================================================================
# isolated_nokit.toml : isolated array of a kind outside the kit
# ============================================================================

kind    = "nokit"
w       = 4.0
l       = 1.0
bulk    = "VREF"
ports   = ["VO", "IN", "IP", "VA", "VB", "VREF", "VDD", "VSS"]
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

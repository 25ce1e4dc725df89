# ============================================================================
# star_row.toml : star nets IP, IN and VO in one row
# ============================================================================
# mos_resistor sits at its least gap to otra_follow_p, an n-well cell.
# diode_quad keeps 0.5 um from the left edge, so that the met3 track beyond
# its outer pad stays inside the block (design review finding 50).

ports = [
  "IP", "IN", "VO", "B", "C", "IIN", "MODE", "MODEB", "VA", "VB", "VREF",
  "DPP", "DPN", "AP", "AN", "A3", "DNP", "DNN", "BP", "BN", "B3", "VDD", "VSS",
]

[[row]]
instances = [
  { name = "XD",  cell = "diode_quad",    gap = 0.5 },
  { name = "XR",  cell = "mos_resistor",  gap = 0.7 },
  { name = "XFP", cell = "otra_follow_p", gap = 0.0 },
  { name = "XFN", cell = "otra_follow_n", gap = 0.7 },
  { name = "XSN", cell = "mode_switch_n", gap = 0.7 },
  { name = "XSP", cell = "mode_switch_p", gap = 0.7 },
]

[nets.XD]
B   = "B"
C   = "C"
IP  = "IP"
IN  = "IN"
VSS = "VSS"

[nets.XR]
VO   = "VO"
IN   = "IN"
IP   = "IP"
VA   = "VA"
VB   = "VB"
VREF = "VREF"
VDD  = "VDD"
VSS  = "VSS"

[nets.XFP]
DPP = "DPP"
DPN = "DPN"
AP  = "AP"
AN  = "AN"
A3  = "A3"
IP  = "IP"
IN  = "IN"
VO  = "VO"
VSS = "VSS"
VDD = "VDD"

[nets.XFN]
DNP = "DNP"
DNN = "DNN"
BP  = "BP"
BN  = "BN"
B3  = "B3"
IP  = "IP"
IN  = "IN"
VO  = "VO"
VDD = "VDD"
VSS = "VSS"

[nets.XSN]
IIN   = "IIN"
B     = "B"
C     = "C"
MODE  = "MODE"
MODEB = "MODEB"
VSS   = "VSS"

[nets.XSP]
IIN   = "IIN"
B     = "B"
C     = "C"
MODE  = "MODE"
MODEB = "MODEB"
VDD   = "VDD"

[classes]
star    = ["IP", "IN", "VO"]
current = ["B", "C", "IIN", "DPP", "DPN", "DNP", "DNN"]
supply  = ["VDD", "VSS", "VREF"]
signal  = ["VA", "VB", "AP", "AN", "A3", "BP", "BN", "B3", "MODE", "MODEB"]

[stars.IP]
point = "XR.IP"
sense = "XFN.IP"

[stars.IN]
point = "XR.IN"
sense = "XFN.IN"

[stars.VO]
point = "XR.VO"
sense = "XFP.VO"

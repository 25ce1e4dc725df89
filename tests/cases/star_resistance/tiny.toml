# ============================================================================
# tiny.toml : floorplan of the synthetic star_resistance block
# ============================================================================

ports = ["P", "Q", "VSS"]

[[row]]
instances = [
  { name = "XA", cell = "cell_a" },
  { name = "XB", cell = "cell_b", gap = 2.0 },
  { name = "XC", cell = "cell_c", gap = 2.0 },
]

[nets.XA]
P   = "P"
Q   = "Q"
VSS = "VSS"

[nets.XB]
P   = "P"
Q   = "Q"
R   = "R"
VSS = "VSS"

[nets.XC]
P   = "P"
R   = "R"
VSS = "VSS"

[classes]
star   = ["P", "Q", "R"]
supply = ["VSS"]

[stars.P]
point = "XA.P"
sense = "XC.P"

[stars.Q]
point = "XA.Q"
sense = "XB.Q"

[stars.R]
point = "XC.R"
sense = "XB.R"

# ============================================================================
# ring_good.toml : sound standalone substrate ring
# ============================================================================

ring    = "substrate"
net     = "VSS"
width   = 0.34
opening = [20.0, 10.0]

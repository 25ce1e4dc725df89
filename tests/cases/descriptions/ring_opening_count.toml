# ============================================================================
# ring_opening_count.toml : opening with one value
# ============================================================================

ring    = "substrate"
net     = "VSS"
width   = 0.34
opening = [20.0]

# ============================================================================
# ring_width_below_min.toml : ring tap one grid step under the least
# ============================================================================

ring    = "substrate"
net     = "VSS"
width   = 0.285
opening = [20.0, 10.0]

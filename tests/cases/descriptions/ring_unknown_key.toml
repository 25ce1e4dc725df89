# ============================================================================
# ring_unknown_key.toml : standalone ring with an unknown key
# ============================================================================

ring    = "substrate"
net     = "VSS"
width   = 0.34
opening = [20.0, 10.0]
colour  = "red"

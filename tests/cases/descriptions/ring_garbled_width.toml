# ============================================================================
# ring_garbled_width.toml : ring width given as a word
# ============================================================================

ring    = "substrate"
net     = "VSS"
width   = "thin"
opening = [20.0, 10.0]

# ============================================================================
# ring_opening_at_min.toml : opening at the least
# ============================================================================

ring    = "nwell"
net     = "VDD"
width   = 0.34
opening = [1.27, 10.0]

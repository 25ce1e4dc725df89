# ============================================================================
# ring_opening_below_min.toml : opening one grid step under the least
# ============================================================================

ring    = "nwell"
net     = "VDD"
width   = 0.34
opening = [1.265, 10.0]

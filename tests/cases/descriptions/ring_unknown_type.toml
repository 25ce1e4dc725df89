# ============================================================================
# ring_unknown_type.toml : standalone ring of an unknown kind
# ============================================================================

ring    = "pwell"
net     = "VSS"
width   = 0.34
opening = [20.0, 10.0]

# ============================================================================
# ring_no_net.toml : standalone ring without its net
# ============================================================================

ring    = "substrate"
width   = 0.34
opening = [20.0, 10.0]

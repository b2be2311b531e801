# ==========================================================================
# no_kit_key.toml  no kit key
# ==========================================================================

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
[corner.params]
cload = 10e-12

[[spec]]
name   = "rise_ns"
figure = "edge.rise_ns"
max    = 5

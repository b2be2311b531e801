# ==========================================================================
# corner_no_temp.toml  a corner without its temperature
# ==========================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
[corner.params]
cload = 10e-12

[[spec]]
name   = "rise_ns"
figure = "edge.rise_ns"
max    = 5

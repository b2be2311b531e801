# ==========================================================================
# row_max_string.toml  a row limit written as text
# ==========================================================================

kind = "analog"
kit  = "sky130"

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
max    = "5"

# ==========================================================================
# unknown_process.toml  a process that no kit has
# ==========================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "xx"
vdd     = 3.3
temp    = 27
[corner.params]
cload = 10e-12

[[spec]]
name   = "rise_ns"
figure = "edge.rise_ns"
max    = 5

# ==========================================================================
# sky130_res_alone.toml  sky130 resistors moved without capacitors
# ==========================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "high"
[corner.params]
cload = 10e-12

[[spec]]
name   = "rise_ns"
figure = "edge.rise_ns"
max    = 5

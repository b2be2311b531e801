# ==========================================================================
# sky130_wcs.toml  sg13g2 passive corners on sky130
# ==========================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "wcs"
cap     = "wcs"
[corner.params]
cload = 10e-12

[[spec]]
name   = "rise_ns"
figure = "edge.rise_ns"
max    = 5

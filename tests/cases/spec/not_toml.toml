# ==========================================================================
# not_toml.toml  a line that is not TOML
# ==========================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27 C
[corner.params]
cload = 10e-12
iload = 0.008
tin   = 5e-10
fclk  = 20e6
fband = 100e6
rvdd  = 0.25
lvdd  = 5e-09
rvss  = 0.25
lvss  = 5e-09
cpkg  = 1e-12
rsig  = 0.25
lsig  = 5e-09
csig  = 1.5e-12
cdie  = 1e-11
rdie  = 0.5
xr1   = 40
xl1   = 0.01055
xc1   = 6e-15
xc0   = 3e-12
xcl   = 1e-11

[[spec]]
name   = "rise_ns"
figure = "edge.rise_ns"
max    = 5

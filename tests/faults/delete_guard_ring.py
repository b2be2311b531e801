# ==========================================================================
# delete_guard_ring.py  deliberate test bug: drops the n-tap ring
# ==========================================================================
# Deliberate test bug. The guard_ring_deleted fault of
# signoff/clkout_sky130.toml runs this on the built slewpad GDS, which then
# has no n-tap ring around its pfets, and rules/guardring.py must fail.

import sys

import klayout.db as kdb

TAP, NWELL = (65, 44), (64, 20)

path = sys.argv[1]
layout = kdb.Layout()
layout.read(path)
top = layout.top_cell()
tap = layout.layer(*TAP)
nwell = kdb.Region(top.begin_shapes_rec(layout.layer(*NWELL)))

# tap shapes inside the nwell form the ring
doomed = [shape for shape in top.shapes(tap).each()
          if not (kdb.Region(shape.polygon) & nwell).is_empty()]
if not doomed:
    sys.exit(f"delete_guard_ring: no n-tap shape in {path}")
for shape in doomed:
    top.shapes(tap).erase(shape)
layout.write(path)
print(f"delete_guard_ring: erased {len(doomed)} n-tap shapes from {path}")

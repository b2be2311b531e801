# saaslewpadsizer

saaslewpadsizer sizes a segmented, slew-controlled 3.3 V clock-out driver (`slewpad`) with its local decoupling from a pin specification, and writes its netlists and layouts for SKY130 and IHP SG13G2. The driver splits its output transistors into N segments whose gates are fed through a resistor ladder, so the supply current rises in N small steps. The first sizing is in `doc/sizing-sky130.md`, and the review findings with the tests that cover them are in `doc/design_review.rst`.

## 1 Set-up

Two commands do the whole set-up on a fresh machine. The first runs the main job on the default pin specification (`signoff/clkout_sky130.limits.toml`): it builds the environment, writes the netlists and the layout, and runs sign-off. The second passes the tests.

    make signoff
    make test

## 2 Tools

The project needs ngspice, Magic, Netgen, KLayout, the SKY130 and SG13G2 kits under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`, which CI prints. Python packages (laygo2, PyYAML, NumPy, SciPy, klayout, pytest, and matplotlib for laygo2's import) come from PyPI into `.venv`. No named package is replaced. laygo2 places and routes the cells, and klayout.db writes their GDS, because laygo2's own GDS export needs gdspy and mis-scales coordinates.

## 3 Commands

The command line is `python -m saaslewpadsizer`, as listed in the following table.

| Verb | Does |
|---|---|
| netlist SIZING [--cells slewpad refpad] [--out DIR] | writes `slewpad.spice` (and `refpad.spice`) beside the sizing or into DIR |
| layout SIZING --out GDS | draws `slewpad` from the sizing and writes its GDS |

The Makefile builds `designs/<kit>/slewpad.spice` and `build/<kit>/gds/slewpad.gds` for `KIT=sky130` (the default).

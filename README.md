# saaslewpadsizer

saaslewpadsizer sizes a segmented, slew-controlled 3.3 V clock-out driver (`slewpad`) with its local decoupling from a pin specification, and writes its netlists and layouts for SKY130 and IHP SG13G2. The driver splits its output transistors into N segments whose gates are fed through a resistor ladder, so the supply current rises in N small steps. The first sizing is in `docs/sizing-sky130.md`.

## 1 Set-up

Two commands do the whole set-up on a fresh machine. The first runs the main job on the default pin specification (`signoff/clkout_sky130.limits.toml`): it builds the environment, writes the netlists and runs sign-off. The second passes the tests.

    make signoff
    make test

## 2 Tools

The project needs ngspice, Magic, Netgen, KLayout, the SKY130 and SG13G2 kits under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`, which CI prints. Python packages (laygo2, PyYAML, NumPy, SciPy, klayout, pytest, matplotlib for laygo2's import) come from PyPI into `.venv`.

## 3 Commands

The command line is `python -m saaslewpadsizer`, as listed in the following table.

| Verb | Does |
|---|---|
| netlist SIZING | writes `slewpad.spice` (and with `--cells refpad`, `refpad.spice`) beside the sizing |
| layout SIZING --out GDS | the layout generator is not in the repository yet, so this verb fails |

# saaslewpadsizer

saaslewpadsizer sizes a segmented, slew-controlled 3.3 V clock-out driver (`slewpad`) with its local decoupling from a pin specification, and writes its netlists and layouts for SKY130 and IHP SG13G2. The driver splits its output transistors into N segments whose gates are fed through a resistor ladder, so the supply current rises in N small steps. clkout is slewpad with an array of `decaptile` MIM squares between its rails, and `decapunit`, the kit's densest MIM square (34 µm of cap_mim_m3_1 on SKY130, 72 µm of cap_cmim on SG13G2), is the unit in which the reference driver `refpad`'s decap is counted. IN is a 3.3 V logic input referred to the block's own VDD and VSS, which it must reach rail to rail, because clkout contains no level shifter. The sizing comes from the least-area optimiser (`doc/optimiser.md`), the hand sizing before it is in `doc/sizing-sky130.md`, and the review findings with the tests that cover them are in `doc/design_review.rst`.

## 1 Set-up

Two commands do the whole set-up on a fresh machine. The first runs the main job on the default pin specification (`signoff/clkout_sky130.limits.toml`): it builds the environment and runs `saaslewpadsizer size`, which reads the specification and the crossings fast_hot and slow_cold of `signoff/clkout_sky130.toml`, searches the segment count, the pfet and nfet widths (from the least that the DC rows or the edge rows ask, whichever is more, with the last predriver stages tapered to them), both ladder resistors (and each ladder's Cf where the longest resistor cannot give the stagger that the edge rows allow) and the decap tile count, then the tile side, for the least clkout area within 400 ngspice runs, and writes `designs/sky130/sizing.json` with the five netlists beside it (about 10 minutes on 3 workers, with a progress line a candidate batch; method and result in `doc/optimiser.md`). It then draws the layouts and writes the equal-droop decks of the new sizing. The second passes the tests.

    make size
    make test

`make size KIT=sg13g2` sizes the SG13G2 block from `signoff/clkout_sg13g2.limits.toml` and the five crossings of `signoff/clkout_sg13g2.toml` in the same way and writes `designs/sg13g2/sizing.json` with its netlists (about 30 minutes on 3 workers, `doc/optimiser.md`, section 9). The SG13G2 cells are not drawn yet, so the sizer takes their area from the footprints of the kit's SG13_dev PCells (`saaslewpadsizer/layout/footprint.py`), and `signoff run signoff/clkout_sg13g2.toml` judges every row on the schematic netlists and ends SIGNOFF OPEN, with the rows that need the extracted block listed in `signoff/pending`.

`make signoff` runs sign-off on what was built. The hand sizing that came before the optimiser is kept in `doc/sizing-sky130.md`.

## 2 Tools

The project needs ngspice, Magic, Netgen, KLayout, the SKY130 and SG13G2 kits under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`, which CI prints. Python packages (laygo2, PyYAML, NumPy, SciPy, klayout, pytest, and matplotlib for laygo2's import) come from PyPI into `.venv`. No named package is replaced. laygo2 places and routes the cells, and klayout.db writes their GDS, because laygo2's own GDS export needs gdspy and mis-scales coordinates.

## 3 Commands

The command line is `python -m saaslewpadsizer`, as listed in the following table.

| Verb | Does |
|---|---|
| netlist SIZING [--cells CELL ...] [--out DIR] | writes the netlists of slewpad, refpad, decapunit, decaptile and clkout beside the sizing or into DIR |
| layout SIZING --cell CELL --out GDS | draws one of the five cells from the sizing and writes its GDS |
| size [LIMITS] [--out SIZING] [--config TOML] [--max-runs N] [--workers N] | least-area sizing of clkout; writes the sizing and the netlists beside it (default `designs/<kit>/sizing.json`) |

The pin specification is checked when it is read: every corner parameter of the pin and its network must be there, finite and of its sign, and fband must lie above fclk. Before `netlist`, `layout` or `size` writes anything, every geometry number of the sizing is checked against its kit's range, which `saaslewpadsizer/kits.py` lists key by key with its basis (on SKY130, for example, fingers of 0.42 to 20 µm from the model bins, 2 to 8 segments and at most 2400 µm of driver a side). An input that the tool cannot use ends the command with one line on standard error and status 2, and a failed run with one line and status 1.

The Makefile builds the netlists under `designs/<kit>/` and the equal-droop decks of both kits, and the GDS under `build/sky130/gds/` (the SG13G2 cells are not drawn yet). `make guardring` runs the guard-ring rule script `rules/guardring.py` on each built GDS. `KIT` (default `sky130`) picks the specification of `make size`, which writes `designs/<kit>/sizing.json`, and the configuration of `make signoff` and `make refpair`.

## 4 Benches and studies

The benches in `benches/` are the decks that sign-off runs: edge, didt, droop, refdroop, dc and pdn. `droop.sp` prints droop_pct of clkout on the clock. The refdroop bench is the command `benches/refdroop.py`, which runs two decks for each corner: `clkdroop.sp` prints clkout's droop on settled single edges, and `refdroop.sp` finds ref_decap_units, the least count of decap units that gives refpad no more droop on the same edges. It first simulates the pair (M - 1, M) that `signoff/refdroop_sky130.json` records for the corner, and gives M where M - 1 fails and M holds. Where the pair does not straddle, or the record is missing or garbled, it says so and runs the full bracket and bisection. `make refpair` renews the record from one full search on the extracted cells (`python -m saaslewpadsizer.refpair signoff/clkout_sky130.toml`, about 5 minutes on 5 cores for the record of commit f8eb4e1, `doc/ci-times.md`). Each kit has its own pair of decks, because the bank size follows the kit's sizing: `refdroop.sp` and `clkdroop.sp` for SKY130, and `refdroop_sg13g2.sp` and `clkdroop_sg13g2.sp` for SG13G2. The configuration names the kit to the bench with `--kit`. SG13G2 has no record yet, so its bench is run without `--record` and does the full search at every corner. `benches/make_refdroop.py --kit KIT` writes the refdroop deck from the bank record `refdroop_bank` of `designs/<kit>/sizing.json`, which `python -m saaslewpadsizer.refbank SIZING` sizes by the charge rule, and the clkdroop deck from the kit alone. `refbank`, `faultpredict` and `droop` read the limits file of the sizing's kit, or of the kit that the netlists name, unless `--limits` is given. `python -m saaslewpadsizer.runtimes build/signoff/clkout_sky130` sums the run time of each bench of a sign-off run. `tests/cases/heavy_load/` holds copies of the SKY130 specification and configuration with cload at 30 pF and 60 pF and nothing else changed, written by its `make_cases.py`; they are sized outside CI, and their runs are in `doc/optimiser.md`, section 8. The studies in `studies/` (ladder_delay, segment_saturation, prediction_check, crossings, optimiser_vs_sweep, wide_driver) each hold a script and a report that names the command that made its figures.

# Review table

The findings of the plan's design review are listed in the following table with the test or run that covers each and its status.

| Finding | Test or run | Status |
|---|---|---|
| DR-1 decap as a hard lower bound | equation model, issue 4 | open |
| DR-2 resistor in front of segment 1 | tests/test_netlist.py::test_ladder_starts_with_a_resistor | covered in the netlist |
| DR-3 reference as a formula | tests/test_netlist.py::test_reference_widens_last_stage | netlist only, refpad not signed off yet |
| DR-4 "rc" extraction | signoff/clkout_sky130.toml sets "rc" for slewpad | layout not drawn yet |
| DR-5 sizer corners equal sign-off's | prediction check, issue 4 | open |
| DR-6 crossings in the sizer | optimiser and crossings study | open |
| DR-7 failed runs infeasible | runner tests, issue 4 | open |
| DR-8 fault predictions | faults, later issue | open |
| DR-9 equal-droop bracket | droop bench | open |
| DR-10 one decap instance with m = M | droop bench | open |
| DR-11 CI budget on 2 cores | docs/ci-times.md | open |
| DR-12 optimiser evaluation count | optimiser | open |
| DR-13 one make target a cell | Makefile | netlist target only |

# CI times

The measured times of the first landing are listed in the following table, from one run of `.ci/run` on an 8-core machine. No layout is built yet, so DRC, LVS, extraction and the benches on extracted netlists did not run.

| Step | Budget (core-minutes) | Measured |
|---|---|---|
| install and build | 10 | under 1 minute with the packages already present |
| pytest | 5 | under 1 second |
| sign-off, sky130 | 30 | under 1 minute, every layout check open |

# GLEAN

GLEAN is a library of level-shifter cells for the IHP SG13G2 process, moving logic signals between the 1.2 V core domain (VDD) and the 3.3 V domain (VDDH). Every cell is a double-height cell on the GleanSite site that drops into an even pair of sg13g2_stdcell rows, with its VDD rail on the shared rail of the pair. The library also carries a study that reproduces the single-supply level-up/down shifter of "Low-power single-supply level-up/down shifter for multi-supply SoCs" and sets it against the circuits that paper compares it with, on figures measured after extraction.

## Cells

| cell | direction | topology | state |
|---|---|---|---|
| glean_lsdn_ss_x1 | 3.3 V to 1.2 V | reproduced single-supply shifter, supplied from VDD | drawn and characterised, checked by `signoff` in CI |
| glean_lsup_ss_x1 | 1.2 V to 3.3 V | reproduced single-supply shifter, supplied from VDDH | drawn and characterised, checked by `signoff` in CI |
| glean_lsup_cc_x1, glean_lsdn_hvinv_x1, glean_lsdn_ss_iso_x1, glean_lsup_mc_x1, glean_lsup_hsls_x1, glean_lsdn_hsls_x1, glean_lsup_ss_x2, glean_lsdn_ss_x2 | | | not built yet, listed in signoff/pending |

Every cell is non-inverting (Y = A). The folder doc/ holds the specification with its ports, levels and limits, the cell template, the characterisation, the schematic study, the design review and the CI budget.

## Tools

The build needs the tools of an IHP SG13G2 analog flow on PATH: Magic 8.3, ngspice 45, KLayout, Netgen, tclsh 8.6 with tcllib, GNU make, patch and flock, and the process kit under `$PDK_ROOT/ihp-sg13g2`. The register bank needs OpenROAD, Yosys, GNU time and OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME`. It also needs `signoff`, the sign-off command of this machine, which judges what the build made. The last line of a `signoff run` is its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Use

On a fresh machine, two commands are needed.

| command | what it does |
|---|---|
| `make` | draws every cell with Magic, writes GDS and LEF, extracts the netlists that the benches simulate, extracts the kit's sg13g2_LevelUp and sg13g2_LevelDown for the comparison, characterises the drawn cells into Liberty and Verilog, and places and routes the register bank glean_bank, all under build/ |
| `make test` | runs the project's own tests, then `signoff run signoff/glean.toml` |

`make test` fails when either part fails. Its own tests are the tcltest files under tests/, the kit DRC of every drawn cell beside kit cells and stacked across a shared VSS rail (`make arrange`), the register bank with its block check (`make block`), and then the sign-off run, which needs the characterisation and the routed bank first. `.ci/run` installs the system packages, calls `make test` and prints signoff/pending.

`make lib-update` copies the Liberty views and Verilog models that `make` wrote into lib/ and verilog/ and checks their level-shifter attributes against the cell table. The sign-off run compares the committed views with a fresh characterisation, so the two must be updated together.

`make block` builds glean_bank through OpenROAD-flow-scripts in build/block/ with NUM_CORES workers (the cores by default), writes its area and slack to build/block/figures.txt and runs the block check on the routed database. doc/block.rst describes the bank.

`make study` reruns the schematic gates of the study at every corner and rewrites the tables under sizing/results/. It is not part of `make test`, because the gates are a design step and take about twenty minutes on eight cores.

`make comparison` runs the two study scripts on the extracted netlists of both central cells and both kit cells at typ and slow: `tclsh sizing/highest_rate.tcl` finds each cell's highest full-swing rate and `tclsh sizing/static_current.tcl` its static current, and each rewrites its table under sizing/results/. They are not part of `make test` either. `tclsh signoff/comparison.tcl` writes signoff/comparison.toml, the per-corner rows and goals that record each toggle figure's ratio to the kit cell in report.json, and a test compares the committed file with its output.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one folder for each cell with its hand-written CDL and its Magic layout script, the cell table, the shared template procedures, and the script that builds one cell |
| lef/ | the site and one LEF for each cell, written by Magic from the layout |
| char/ | the characteriser and the check of the Liberty views against the cell table |
| lib/, verilog/ | the five Liberty views and one Verilog model for each drawn cell, written by the characteriser |
| benches/ | the leakage decks and the bench program for swing, startup, input limits, gate stress and toggle, which `signoff` runs on the extracted netlists at every corner |
| block/ | the register bank glean_bank: netlist, constraints, flow configuration, placement and power scripts, and the block check |
| sizing/ | schematic gate benches and the runner that writes the tables of the study |
| signoff/ | the specification's limits, the library configuration and the pending list |
| tests/ | tcltest files, own cases, fixtures and the planted faults |
| doc/ | specification, template, characterisation, register bank, study, review and CI budget |

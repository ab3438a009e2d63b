# eskerpump

eskerpump is a sizing tool and the converter it produces on IHP SG13G2: a fully integrated two-phase 2:1 switched-capacitor converter that feeds low-voltage SRAM from a 2.4 V rail. This release draws the power stage and its gate drivers and models the converter. You get the hv power switch, the flying-capacitor bank, one phase of the stage and the drivers of one phase, each as a SPICE netlist from Jinja2 templates and a layout from laygo2, an open-loop bench of two phases, a bench of two phases with their drivers, a check of every device's voltages, and a model that predicts output resistance, losses, efficiency and ripple at every corner from device tables that ngspice makes, held to ngspice on six sizings.

On a fresh machine these two commands set everything up. The first builds every netlist and layout from the embedded default target (`targets/default.toml`) and the committed design point (`designs/esk_conv.toml`). The second passes the tests.

    make build
    make test

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 with venv | the tool; `make` installs its pinned packages into `.venv` |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | device models and the kit's PCells, loaded at run time |
| ngspice, Magic, Netgen, KLayout | simulation, extraction and the kit's rule decks |
| `signoff` | the project's sign-off command |

`signoff run signoff/eskerpump.toml` judges what `make build` wrote. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`, which you read for what is still open.

## Cells

| Cell | Ports | Content |
|---|---|---|
| `esk_sw` | D G S VSS | one multi-finger `sg13_hv_nmos` switch with its substrate ring, at the sizes of S1 |
| `esk_capbank` | TOP BOT | the flying capacitor of one phase, an array of `cap_cmim` units of at most 75 x 75 um, top plates on TopMetal2 and the Metal5 bottom plate shared |
| `esk_phase` | VIN VOUT VSS CT CB G1 G2 G3 G4, then G1W to G4W of the wide segments | S1 to S4, their wide segments and Cf of one phase |
| `esk_gdrv` | VIN VOUT VSS, VDRV and VQ where a rail uses them, CT CB BS1 BS3, IN1 to IN4 and the wide segments' inputs, R1 R3, G1 to G4 and the wide segments' gates | the buffer chains of one phase's four domains, S1's and S3's bootstraps and their refill switches |

S1 joins VIN and CT, S2 joins CT and VOUT, S3 joins CB and VOUT, S4 joins CB and VSS, and Cf sits between CT (top plate) and CB (bottom plate). Every switch has its bulk on VSS.

A switch whose `[switch.sN]` table has the key `wide` gets a second device, XS1W to XS4W, with the same drain, source, bulk, finger width and length and its own gate. Its gate port follows G4, in the order G1W G2W G3W G4W, and only the switches with a wide segment have one. A design point without wide segments gives the cell with four gates.

`make build` writes the netlists to `build/netlist/` and the layouts to `build/gds/`. The committed copies in `netlist/` must equal the rebuilt ones, which the sign-off checks. Both generators refuse a design point whose total MIM area exceeds the target's limit, and the error gives the area.

## Commands

| Command | Does |
|---|---|
| `make build` | netlists and layouts from source into `build/` |
| `make model` | device tables from ngspice into `build/devices/`, then the model's table at every corner |
| `make check-model` | the model against ngspice on the sizings of `tests/cases/sizings/`, runs kept in `build/compare/` |
| `.venv/bin/eskerpump size` | searches for the design point and writes `designs/esk_conv.toml` |
| `.venv/bin/eskerpump study` | writes the sizing study's tables `doc/sizing_tables.rst` and plot `doc/sizing.png` |
| `.venv/bin/eskerpump bench gdrv` | writes the gate-drive bench `benches/gdrv.sp` from the design point |
| `.venv/bin/eskerpump stress RAW [DECK]` | judges every MOS device's terminal voltages in an ngspice raw file against the plan's ratings, `doc/gate_drive.rst` |
| `make test` | the tests (pytest) |
| `make signoff` | build, then `signoff run signoff/eskerpump.toml` |
| `make clean` | removes `build/` |
| `.ci/run` | what CI runs on a clean clone |

You can also call the tool as `.venv/bin/eskerpump build --target T --design D --out DIR`, and collect the runs of the open-loop bench that `signoff sim` left in a folder into a CSV record with `.venv/bin/eskerpump record FOLDER --command "the signoff sim command" --out FILE`.

## Model

`make model` runs `eskerpump model`. It makes operating-point sweeps of the kit's devices in ngspice at the five corners of the specification, keeps them in `build/devices/` under a key of the kit's model files and the deck, and prints the model's terms for the committed design point at each corner and at the operating points of the specification's rows. `doc/model.rst` gives the equations and what the model leaves out.

`make check-model` runs the power stage's schematic in ngspice on the six sizings of `tests/cases/sizings/`, among them one dominated by the slow limit, one dominated by the fast limit, the committed design point and a narrow one, with each gate switched between its low side and its planned rail. It compares efficiency, output resistance, each limit term alone, gate charge, ripple at every corner and the gate current returned into VOUT with the model, each within 15 %, and VOUT at the t_DEAD floor within 5 mV. Two more runs put the design point's own drivers, `esk_gdrv` from its schematic, in place of the ideal gate switches and compare efficiency and output resistance. A run counts only once VOUT, every rail's charge and every bootstrap have settled. The check fails on a miss that no `tests:check-model:` row of `signoff/pending` names. It also prints the model beside the extracted open-loop record. The sign-off's fault swap_ssl_fsl runs it on a copy with the two limit terms swapped.

`src/eskerpump/ngspice.py` runs every ngspice deck of the tool, in a fresh folder with one thread, a time limit and its own processor time.

## Sizing

`eskerpump size` searches the widths of both segments of S1 to S4, the gate-drive rails, the bootstraps, Cf, t_ON and t_DEAD with the model, and writes the committed design point with a header that names the command. It uses SciPy's differential evolution, which the project already installs: it takes the integer finger counts and rail choices beside the continuous values, runs under a fixed seed and a fixed count of evaluations, and gives the same point on any number of processes. It holds R_eff at t_DEAD, the model's ripple, the MIM area, the hv rating and a supply of at least 1.6 V for every hv driver as hard constraints, counts each driver at the sizing rule's bound, and maximises the worst-corner efficiency at 1 mA. It then sizes the drivers, refill switches and bootstrap units from the switch widths and writes them into the design point too. A target that no point meets ends with the binding constraint and its best value, and nothing is written. `doc/sizing.rst` gives the study, the decisions and the confirmation in ngspice.

## Open-loop bench

`benches/phase.sp` clocks two phases 180 degrees apart into a `cap_cmim` output bank. Ideal sources drive the gates as the plan's gate drive will (the parameter `drive`, 2 for the plan's drive, 0 and 1 for the earlier drive of VIN - VOUT). It prints the output resistance at the dead-time floor and at t_OFF = off_ratio t_ON, the mean output, its ripple and how far the flying capacitors' nodes swing. `doc/phase_bench.rst` gives its results over corners and drive choices.

## Gate-drive bench

`benches/gdrv.sp` runs the same two phases with an `esk_gdrv` each, from the model's loop solution at tt and the analytic steady state. Ideal pulses stand in for the level shifters. It prints each chain's delays and edges, the skew of each state, the bootstraps, each driver's charge beside its switch's gate charge, efficiency and how far the flying pair swings, and writes its waveforms for `eskerpump stress`. `eskerpump bench gdrv` writes the deck from the design point, and a test fails when the committed deck differs from a fresh one. `doc/gdrv_bench.rst` gives its results over corners.

## Documents

| Document | Content |
|---|---|
| `doc/design_review.rst` | the project's review table, one row per finding with the test or run that covers it |
| `doc/phase_bench.rst` | the open-loop bench and its recorded runs |
| `doc/gate_drive.rst` | the gate drivers: their cell, sizing, the model's count of them, their agreement with ngspice and the stress check |
| `doc/gdrv_bench.rst` | the gate-drive bench and its runs |
| `doc/layout.rst` | the power-stage layout and the finger rule of every switch |
| `doc/model.rst` | the device tables and the converter model, its equations, its agreement with ngspice and where it is known to be wrong |
| `doc/sizing.rst` | the sizing study: segments against one width, the rails, the control of the segments and the design point in ngspice |

# nanoquad-sizer

nanoquad-sizer is a gm/ID and equation sizing tool for OTA-C circuits on the SKY130 low-threshold devices at 1.2 V. It is proved on a laid-out OTA-C quadrature VCO, a 40 MHz quadrature LO that also serves as the master tuning reference for gm-C filters, and then on a gm-C biquad slaved to the VCO's tuning current. The oscillator is the two-integrator loop of "10 MHz CMOS OTA-C voltage-controlled quadrature oscillator", moved to SKY130 and 40 MHz.

Four cells are built so far. gm_unit is the transconductor from which every gm of the loop is made: a multi-tanh doublet (two cross-connected nfet_01v8_lvt pairs of width ratio 8, built from identical 0.5 um fingers), its two NMOS tails and a phase MIM from each common source to its big device's gate, which holds the extracted unit's phase at 40 MHz near zero, with no load. node_load holds the PMOS loads of one differential node and its common-mode feedback amplifier. loss_trim is a gm_unit variant wired onto its own node as a negative conductance, whose tail fingers the tool counts so that the loop's quadrature error stays within its budget over the corners. The integrator is three gm_units on one node with its node_load, its loss_trim and a floating MIM capacitor. `nanoquad size` sizes them from the specification specs/vco.toml into design/vco.sizing.toml, their netlists are rendered from cells/*.spice.j2, and their layouts are drawn by layout/*.py with the project's own klayout.db primitives. doc/gm_unit.md, doc/integrator.md and doc/loss_tracking.md describe them with their results.

The tool's first step is its device tables: gm/ID, ID/W, fT and the small-signal figures of one finger of nfet_01v8_lvt, pfet_01v8_lvt (at three finger widths) and nfet_03v3_nvt, swept in ngspice at the five corners of the specification. `nanoquad tables` sweeps those that are missing or stale into build/tables. The second step, `nanoquad size`, chooses the doublet's ratio and density, the tails, the loads, the unit count and the integrating capacitor from them, and predicts the integrators at every corner through the tuning law gm = h_c(IABC)*sqrt(IABC) into build/predictions/vco.json. doc/tables.md and doc/sizing.md describe the two steps and their checks against simulation.

## Commands

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make run` | sets up a Python venv, sweeps the device tables, sizes the packaged default specification (specs/vco.toml) with `nanoquad size`, renders the netlists, draws the layouts, runs `signoff run signoff/vco.toml`, compares the fresh extraction's wiring with the sizing's and reports the capacitance that Magic counts over each MIM's top plate (`nanoquad mim`) |
| `make test` | sets up the venv, sweeps the device tables, sizes the default specification, renders the netlists, draws the layouts, runs `signoff run signoff/vco.toml` if build/signoff/vco holds no run newer than what it simulates, and runs the tests; the acceptance tests read the extracted benches from that run and simulate only the schematic netlists |

`.ci/run` does both on a clean tree and prints signoff/pending, the list of every row, cell, fault and view that is not met or not built yet. doc/ci.md gives its steps, their simulations and their times on two cores.

## Required tools

- `signoff`, the machine's sign-off command. It is the project's sign-off, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending.
- ngspice, Magic, Netgen and KLayout on the PATH, and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with venv. The packages (numpy, scipy, pandas, matplotlib, jinja2, klayout, pytest) come from PyPI through the venv.

## Layout of the repository

| path | contents |
|---|---|
| nanoquad/ | the tool: specification, device tables, sizing and predictions, rendering, ngspice runs and measurements |
| specs/ | sizing specifications; specs/vco.toml is the packaged default |
| design/ | sizing files written by `nanoquad size` |
| cells/ | netlist templates and the netlists rendered from them |
| layout/ | primitives and cell generators in klayout.db |
| benches/ | sign-off benches and the sizing sweeps |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest; tests/cases holds inputs we write, tests/fixtures files from elsewhere, tests/faults planted patches |
| doc/ | design notes and the design review table |

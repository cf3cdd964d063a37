# Device tables

The sizing tool reads every device from tables of one finger, swept in ngspice with the kit's models at each corner of the specification. `nanoquad tables` (or `make tables`) builds them, and `nanoquad.tables.load(device, corner)` returns one for lookup. The process and temperature of each corner are read from signoff/vco.limits.toml.

## Devices and grid

Each device is swept at the finger width that its cells draw, because the models are binned in W and a device built from other fingers sits in another bin (DR8). The grid is packaged with the tool in nanoquad/data/tables.toml.

| device | finger W (um) | lengths (um) | VGS (V) | VDS (V) | VSB (V) |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | 0.15, 0.155, 0.165, 0.18, 0.2, 0.225, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.75, 1, 1.5, 2, 3, 4 | 0 to 1.4 in 10 mV | 0.025 to 1.4 in 25 mV | 0 to 0.5 in 0.1 V |
| pfet_01v8_lvt | 0.5 | 0.35, 0.375, 0.4, 0.43, 0.465, 0.5, 0.55, 0.6, 0.675, 0.75, 0.85, 1, 1.2, 1.5, 2, 2.5, 3, 4 | 0 to 1.4 in 10 mV | 0.025 to 1.4 in 25 mV | 0 to 0.5 in 0.1 V |
| nfet_03v3_nvt | 2 | 0.5, 0.525, 0.55, 0.575, 0.6, 0.65, 0.75, 0.85, 0.9 | -0.8 to 1.4 in 10 mV | 0.025 to 1.4 in 25 mV | 0 to 0.5 in 0.1 V |
| pfet_01v8_lvt_w4 | 4 | 1, 1.2, 1.5, 2, 3, 4 | 0 to 1.4 in 10 mV | 0.025 to 1.4 in 25 mV | 0 to 0.5 in 0.1 V |
| pfet_01v8_lvt_w2 | 2 | 1, 1.2, 1.5, 2, 3 | 0 to 1.4 in 10 mV | 0.025 to 1.4 in 25 mV | 0 to 0.5 in 0.1 V |

The last two tables hold pfet_01v8_lvt at the finger widths of node_load's loads and folding mirrors, each in its own width bin. A table is named by its entry in the grid file, and `nanoquad.tables.find(model, width)` finds the one that holds a model at a finger width.

Voltages are magnitudes, so a PMOS is swept with its gate, drain and body voltages negated. The native device conducts well below a zero gate-source voltage (about 2 uA/um at -0.3 V at ff_hot_low), so its sweep starts at -0.8 V. Its finger of 2 um lies inside one width bin (1 to 4 um) and is the width at which the bias cell will draw it.

The kit's models limit the lengths. The tool reads the bins of each device from the model file and refuses a grid length, or a lookup, outside the lengths that they cover at the finger width. nfet_03v3_nvt has models from 0.5 to 0.908 um only, so a 1 um native device is an error that names that range. The lvt devices are covered from 0.15 um (NMOS) and 0.35 um (PMOS) to 20.2 um. ngspice finds no model at the greatest length itself, so the tool refuses it too.

### Bins in L

The models are binned in L as well as in W, and a figure can jump at a bin edge. At tt with VGS = VDS = 0.6 V, one native finger carries 135 uA at L = 0.5999 um and 112 uA at 0.6 um. The tool reads the edges of each device at its finger width from the model file.

| device | finger W (um) | bin edges in L (um) |
|---|---|---|
| nfet_01v8_lvt | 0.5 | 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2 |
| pfet_01v8_lvt | 0.5, 2, 4 | 0.35, 0.5, 1, 1.5, 2, 4, 8, 20.2 |
| nfet_03v3_nvt | 2 | 0.5, 0.6, 0.908 |

ngspice takes the bin with lmin <= L < lmax, so a length on an edge belongs to the bin above it. We found this with a direct `.op` at tt that placed a finger on each edge and 1e-6 um either side of it, and read the model that `show` gives for each. The rule is held by a test that runs every swept length of every table through `show`.

The tables follow from that rule.

- Every edge inside a device's lengths must be a tabled length. A grid that lacks one is an error that names the edge, before any sweep.
- The table at an edge was swept at the edge, so it is in the bin above, as ngspice has it.
- The sweep adds the end of the bin below each edge as its own length, swept at the edge less a millionth of it (0.5999994 um for the native edge). The grid file does not list these.
- A lookup between two tabled lengths reads them only if both lie in the bin of the length asked for. Otherwise it is an error that names the edge between them, never an interpolation across it.

Each finger is given the junction areas and perimeters that the layout draws. A finger shares a source/drain strip with each neighbour, and the strip between two gates at the least pitch is 0.28 um (twice licon-to-gate plus a licon), or what the 0.5 um least gate pitch leaves beside a gate shorter than 0.22 um. Each finger gets AD = AS = W x strip / 2 and PD = PS = W + strip, which is what Magic extracts for the gm_unit's input fingers (0.07 um2 and 0.78 um). A test holds the strip against `layout.primitives.least_pitch`.

## What a table holds

Every figure is per finger and is the total that a node sees, because ngspice reports the intrinsic, overlap and junction parts of a BSIM4 device apart.

| figure | from the model |
|---|---|
| id, gm, gds, gmb | id, gm, gds, gmbs |
| vth, vdsat | vth, vdsat as ngspice gives them (magnitudes for a PMOS; a native vth can be negative) |
| cgg | cgg + cgso + cgdo + cgbo |
| cgs, cgd | -cgs + cgso, -cgd + cgdo |
| cdd | cdd + cgdo + capbd |
| csb | -csb + capbs |

The lookup derives ID/W (uA/um), gm/ID, gm/gds, gmb/gm and fT = gm/(2 pi cgg) from them.

## Sweep and cache

One deck is written for each device and corner. It holds every length and VSB of the grid as its own finger, with a common gate and drain and one body source for each VSB, and a nested DC sweep of VGS inside VDS runs them all, so the models are loaded once per table. The figures are saved from the instances (`@m.<instance>.msky130_fd_pr__<device>[cgg]`). ngspice runs the deck in batch mode and writes the saved vectors to a binary rawfile point by point as the sweep goes, so no copy of the sweep is kept in its memory. The tool reads the rawfile and checks it against the grid. The nfet_01v8_lvt deck holds 144 fingers (24 lengths, 6 of them the lower ends of bins, at six VSB) over 7896 bias points.

Three details keep a deck short.

- The deck reads the kit's library section for the corner's process only as far as the file that defines the device's subcircuit. For sky130 these are the section's own parameters, parameters_fet, parameters_res, parameters_cap, models_global and models_fet. The bipolar, diode, resistor, capacitor and legacy models after them take nearly all of the time that ngspice needs to load the whole section (see Benchmark below). The tool reads every later file of the section, and the deck reads the whole section instead if one of them defines a parameter, function, model or subcircuit of the files before it again, or sets an option that they do not set.
- The gate-bulk overlap cgbo does not change with bias, so only the first VSB finger of each length saves it and the fingers at the other VSB take its column. A sweep in which it changes at any bias point is refused.
- ngspice is started with jemalloc (libjemalloc.so.2, found with `ctypes.util.find_library`) in place of the C library's malloc. The rawfile holds the same numbers to the bit, and each DC point costs less. Where the machine has no jemalloc the sweep runs with the C library's allocator.

The twenty-five runs go through a thread pool of at most as many workers as there are cores, the runs with the most DC points first. Each is one ngspice process with one thread, in its own folder under build/tables/runs. A progress line with the wall time is printed as each table is finished. A deck that ngspice rejects fails with a message that names the deck, and no table is written for it.

A table is cached as build/tables/sky130/DEVICE__CORNER.npz and is never committed. It carries a description of what it was made from: the table format (4), the kit, the device, the corner's process and temperature, a SHA-256 hash of every model file that the kit's library section reads (119 files at tt, including those that the deck leaves out), the bin edges in L at the finger width, and a hash of the grid. `nanoquad tables` keeps a table whose description matches and sweeps again one that is missing, stale or garbled, saying why. `load` refuses such a table, and one made for another kit, with a message that names the file, and never sweeps.

The tables of format 4 are the same to the bit as those of format 3 (whole library section, every vector of every finger kept in ngspice's memory and written at the end). All 25 tables built at commit bb83f2f were compared point by point with those built at commit 602a3a6, both with `taskset -c 4,5 .venv/bin/python -m nanoquad.cli tables --rebuild --workers 2`, and no stored figure differed.

## Lookup

Within one tabled length, each figure is interpolated by a cubic spline in VSB, VDS and VGS (scipy's `RegularGridInterpolator`). Currents and conductances are interpolated as logarithms, because they are exponential in weak inversion. Between two tabled lengths of one bin the figure is interpolated linearly in log L, which the 1/L law follows. A point outside the grid in any of the four is an error, never an extrapolation, and so is a length between two tabled lengths in different bins (see Bins in L above).

| entry point | gives |
|---|---|
| `table.lookup(quantity, L, VDS, VSB, vgs=...)` | any figure at a gate voltage (arrays broadcast) |
| `table.lookup(quantity, L, VDS, VSB, gm_id=...)` | any figure at a gm/ID |
| `table.lookup(quantity, L, VDS, VSB, id_w=...)` | any figure at a current density in uA/um |
| `table.vgs(L, VDS, VSB, gm_id=... or id_w=...)` | the gate voltage |

gm/ID falls from weak to strong inversion, and where a curve crosses a target more than once the crossing nearest strong inversion is taken. A `width=` argument other than the table's finger is an error, so wider devices are built from the tabled finger.

## Curves

The plots are written by doc/tables/plot_tables.py from the tables, which also prints the corner table below. The lengths and biases are given in each title.

![nfet_01v8_lvt](tables/nfet_01v8_lvt.png)

![pfet_01v8_lvt](tables/pfet_01v8_lvt.png)

![nfet_03v3_nvt](tables/nfet_03v3_nvt.png)

The gm_unit's input fingers at each corner's 40 MHz density (L = 1 um, VDS = 0.55 V, VSB at the corner's tail target):

| corner | ID/W (uA/um) | VGS (V) | gm/ID (1/V) | fT (MHz) | gm/gds | vth (V) | vdsat (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.733 | 0.561 | 17.5 | 430 | 78 | 0.520 | 88 |
| ss_cold_low | 0.700 | 0.633 | 19.8 | 447 | 79 | 0.599 | 72 |
| ss_hot_low | 1.044 | 0.568 | 13.2 | 467 | 83 | 0.468 | 132 |
| ff_cold_high | 0.544 | 0.558 | 21.8 | 391 | 71 | 0.547 | 61 |
| ff_hot_low | 0.778 | 0.480 | 15.1 | 410 | 78 | 0.414 | 110 |

## The gm_unit from the tables

`nanoquad.units.GmUnit` solves the gm_unit's DC transfer from the tables, and `nanoquad size` takes every gm from it (doc/sizing.md). The unit is biased as the gm_unit benches bias it. The input common-mode level is that of a diode-connected input finger at the pair's density with its source at the tails' target, and the tail gate gives one tail finger the tail's density at that target. At each differential input from -250 to +250 mV in 2 mV steps, each doublet pair's common source is solved so that the 16 big and 2 small fingers carry what the 32 tail fingers conduct at that source voltage, with the drains held at the input level as in gm_dc. gm at balance, Gm(160 mV)/gm and HD3 at 160 mV come from the curve through the same routines as the gm_dc bench.

The table below was printed by the `nanoquad predict` command of commit 3854b42 on the hand sizing. Its last column recomputed each corner's 40 MHz tail current by the hand sizing's rule: tt's gm at its current set the target, and each other corner took the current that gave the target times a capacitance factor (1.08 at the high capacitor corner, 0.92 at the low). `nanoquad size` has replaced the command and the rule, and finds each corner's current from the node's capacitance at that corner.

| corner | gm (uS) | Gm(160 mV)/gm | HD3 at 160 mV (%) | 40 MHz tail current, sizing file (uA) | recomputed (uA) |
|---|---|---|---|---|---|
| tt | 47.19 | 1.0163 | 0.305 | 6.60 | 6.60 |
| ss_cold_low | 51.16 | 1.0182 | 0.134 | 6.30 | 6.27 |
| ss_hot_low | 51.09 | 0.9855 | 0.361 | 9.40 | 9.37 |
| ff_cold_high | 43.59 | 1.0476 | 0.147 | 4.90 | 4.88 |
| ff_hot_low | 43.35 | 1.0155 | 0.361 | 7.00 | 7.01 |

The recomputed currents lay within 0.5% of those in the hand sizing file, which were found from simulations of the gm_unit bench (benches/sweeps/gm_unit_sweep.md). The figures of doc/gm_unit.md, measured on the extracted cell, are within 0.1 uS and 0.05 points of these.

## Checks against a second method

The figures below were printed by doc/tables/checks.py at commit 3854b42, on the hand sizing and before the wide PMOS tables were added, and tests/test_tables_checks.py holds the same comparisons to their tolerances on the sizing of each commit.

A lookup at one bias point of each device, off every grid point, against a direct `.op` of one finger and an `.ac` run at 100 MHz that reads the total gate and drain capacitance from the imaginary part of the source current. Each cell gives the table's value and then the direct value. The tolerances are 1% on ID and gm and 2% on the capacitances.

| device | corner | ID (nA) | gm (uS) | cgg .op (fF) | cgg .ac (fF) | cdd .ac (fF) |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | tt | 337.3 / 337.3 | 5.999 / 5.999 | 2.356 / 2.356 | 2.356 / 2.354 | 0.2402 / 0.2402 |
| nfet_01v8_lvt | ss_hot_low | 472.1 / 472.1 | 6.401 / 6.401 | 2.337 / 2.337 | 2.337 / 2.335 | 0.2583 / 0.2583 |
| pfet_01v8_lvt | tt | 123.4 / 123.4 | 1.289 / 1.289 | 4.002 / 4.002 | 4.002 / 3.999 | 0.1773 / 0.1773 |
| pfet_01v8_lvt | ss_hot_low | 204.2 / 204.2 | 1.578 / 1.578 | 4.487 / 4.487 | 4.487 / 4.483 | 0.1968 / 0.1968 |
| nfet_03v3_nvt | tt | 5.217e+04 / 5.217e+04 | 242.9 / 242.9 | 2.923 / 2.923 | 2.923 / 2.909 | 0.8323 / 0.8314 |
| nfet_03v3_nvt | ss_hot_low | 4.543e+04 / 4.543e+04 | 177.7 / 177.7 | 2.834 / 2.834 | 2.834 / 2.824 | 0.8639 / 0.863 |

The lookup between tabled lengths and beside the bin edges is checked against direct `.op` runs that tests/cases/make_length_cases.py records in tests/cases/tables_lengths.csv. For each device at tt, ss_hot_low and ff_cold_high, the cases lie halfway in log L between each two neighbouring tabled lengths of one bin, on each inner edge and 2% either side of it. Each is biased in weak inversion (gm/ID at 90% of the curve's peak) and in strong inversion (a quarter of the peak), at VDS = 0.512 V and VSB = 0.105 V. tests/test_tables_bins.py holds every case within 2% in ID and gm, and none misses. The largest errors below were printed by doc/tables/checks.py at commit ff884b9.

| device | cases | largest ID error (%) | at | largest gm error (%) | at |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 192 | -1.23 | ff_cold_high, L = 0.383406 um, weak | -1.26 | ff_cold_high, L = 0.383406 um, weak |
| pfet_01v8_lvt | 174 | -1.18 | ss_hot_low, L = 1.73205 um, weak | -1.09 | ss_hot_low, L = 1.73205 um, weak |
| nfet_03v3_nvt | 66 | +0.83 | ff_cold_high, L = 0.698212 um, weak | -0.91 | ff_cold_high, L = 0.512348 um, weak |
| pfet_01v8_lvt_w4 | 66 | +0.94 | ff_cold_high, L = 2.44949 um, weak | +0.89 | ff_cold_high, L = 2.44949 um, weak |
| pfet_01v8_lvt_w2 | 60 | +1.07 | ff_cold_high, L = 2.44949 um, weak | +1.02 | ff_cold_high, L = 2.44949 um, weak |

The lengths between the edges were added for this check. With only the edges added to the earlier lengths, the halfway cases missed by up to 21% in ID (pfet_01v8_lvt halfway between 0.35 and 0.5 um, weak inversion, ff_cold_high) and by 6% to 7% in nfet_01v8_lvt between 0.18 and 0.25 um. Threshold roll-off bends the figures at short lengths far more than the 1/L law that the interpolation follows, and weak inversion shows it most.

DR8: the same nfet_01v8_lvt bias point (L = 1 um, VGS = 0.557 V, VDS = 0.563 V, VSB = 0.183 V, tt) at three finger widths. The 0.42 um finger carries 7% more current per micron than the 0.5 um finger, and the 1 um finger 20% less, so a lookup at a width other than the table's is refused.

| finger W (um) | ID/W (uA/um) | vth (mV) |
|---|---|---|
| 0.5, table | 0.6745 | 520.3 |
| 0.42, .op | 0.7242 | 516.2 |
| 0.5, .op | 0.6746 | 520.3 |
| 1, .op | 0.5394 | 529.8 |

The gm_unit predicted from the tables against the gm_dc bench on the schematic netlist (`signoff sim signoff/vco.toml gm_dc --schematic`). Each cell gives the prediction and then the bench. The tolerances are 10% on gm, 0.02 on Gm(160 mV)/gm and 0.2 points on HD3.

| corner | gm (uS) | Gm(160 mV)/gm | HD3 at 160 mV (%) |
|---|---|---|---|
| tt | 47.19 / 47.15 | 1.016 / 1.016 | 0.3054 / 0.3057 |
| ss_cold_low | 51.16 / 51.09 | 1.018 / 1.018 | 0.1336 / 0.1355 |
| ss_hot_low | 51.09 / 51.05 | 0.9855 / 0.9855 | 0.3608 / 0.3606 |

## Benchmark

The tables step took 215.3 s of wall time on two cores before this format and takes 106.0 s now.

| run | commit | wall time of `taskset -c 4,5 .venv/bin/python -m nanoquad.cli tables --rebuild --workers 2` |
|---|---|---|
| format 3, other work on the remaining cores (load average 4.8) | 602a3a6 | 215.3 s |
| format 3, little other work (load average 0.3) | 602a3a6 | 180.0 s |
| format 4, right after the run above | bb83f2f | 106.0 s |

benches/tables_benchmark.py first profiles the nfet_01v8_lvt table at tt. Each deck below is run twice with the C library's malloc and twice with jemalloc, and the least ngspice CPU time (user and system) counts. The first four decks are the table's own deck, its library alone and the deck without device vectors. The last is the deck of format 3. The benchmark then sweeps the same table in one deck and with one ngspice process for each of its 144 (L, VSB) points, one after another, and compares the two, and it builds all twenty-five tables with two workers. One run of `taskset -c 4,5 .venv/bin/python benches/tables_benchmark.py` at commit bb83f2f, with little other work on the remaining cores, printed:

| deck | C library malloc | jemalloc |
|---|---|---|
| whole library section alone | 3.5 s | 2.1 s |
| short library alone | 0.1 s | 0.1 s |
| DC sweep without device vectors | 8.2 s | 7.5 s |
| DC sweep with the vectors, rawfile written as it runs (format 4) | 13.5 s | 12.5 s |
| whole section, every vector kept in memory and written at the end (format 3) | 19.2 s | 16.5 s |

| measure | result |
|---|---|
| rawfile of the table | 132 MiB |
| Python parse of the rawfile | 0.40 s |
| npz write | 0.07 s |
| one deck, one ngspice run | 13.1 s |
| 144 decks, one ngspice run each | 31.2 s |
| ratio | 2.4 |
| largest difference between the two, any figure | 1.18e-7 relative (id, one float32 step) |
| twenty-five tables, two workers | 104.1 s |
| peak RSS of one ngspice run | 83 MiB |
| peak RSS of the Python process | 812 MiB |

A format 3 table of nfet_01v8_lvt therefore spent 3.5 s loading the library, 8.1 s in the DC sweep itself, 5.3 s saving the 16 device vectors at every point, and 2.3 s keeping them in memory and writing the rawfile at the end, with the C library's malloc. Format 4 keeps the sweep and the vectors and drops the rest. Python takes under half a second. The sweep is now the larger part and cannot be cut without changing a number, and the saving comes next. A perf profile of ngspice on the nfet_01v8_lvt deck written at commit 98a31c1 put 26% of its time in strcmp. ngspice looks each saved figure up by name in the BSIM4 list of instance parameters at every point, and cgso, cgdo and cgbo come last in that list. The Python peak includes the pages of the mapped rawfile of each of the two workers. The ngspice peak was sampled from /proc every 50 ms, because a child's `ru_maxrss` starts from its parent's peak.

These were tried on cores 4 and 5 and dropped. Each was run on the nfet_01v8_lvt deck at tt of format 3 unless another is named.

- One deck for the entries of a corner that share a gate sweep (nfet_01v8_lvt through mirror sources and the three pfet_01v8_lvt widths, 378 fingers), written at commit 98a31c1 with the whole library and run with jemalloc. Each DC point of a finger costs more as a deck grows, about 12.0 us at 378 fingers against 11.0 to 11.3 us at 138 to 144, so the one deck saved only 0.9 s of the 38.7 s of three decks. With the short library, in decks of the work between commits 00ad406 and ba684f2, the three pfet widths took 19.5 s in one deck against 18.6 s in three.
- `.option bypass=1`, which changed id by up to 0.9% (4.5e-5 even with reltol at 1e-6).
- Looser tolerances (reltol 0.1, abstol 1 uA, vntol 10 mV), which left the Newton iterations at four per point. BSIM4 takes four at every point of a DC sweep, at a 1 mV step too, and a resistor network takes three.
- KLU in place of Sparse 1.3, and one swept source that walks the grid back and forth through behavioural gate and drain sources so that no VDS step restarts from the junction guess. Neither saved time.
- Saving other figures once. Only cgbo is constant. cgso changes by 1.1% across VGS and capbs by 1.9%, because the drop across the source resistance and the body network moves the inner nodes.

The bins made the sweep longer at an earlier commit, because the nfet_01v8_lvt deck went from 60 to 144 fingers and the others grew alike. One run of `nanoquad tables --rebuild --workers 2` on this machine built the twenty-five tables in 147.6 s before that change and in 283.2 s after it.

# CI

`.ci/run` builds everything from a clean tree, runs `signoff run signoff/vco.toml` whole and then the tests, and prints signoff/pending and the wall time of each step. It must end within 60 minutes on a two-core machine, and the cells' steps are held to 20 minutes there, so that the VCO's transients fit in what is left (DR39, DR40).

## Steps

| step | what runs | ngspice runs |
|---|---|---|
| install and tool checks | apt for make, python3-venv and libjemalloc2 where missing, the venv from PyPI, the tool checks | none |
| device tables | `make tables`, the 25 tables of doc/tables.md | 25 |
| sizing | `make size`, `nanoquad size` on the packaged specification, and a check that design/ is unchanged | 58, and 5 decks read back from the deck cache |
| build netlists and layout | `make netlists layout`, and a check that cells/ is unchanged | none |
| signoff run | `signoff run signoff/vco.toml`: lock, drc, lvs, pex, the benches at their corners with int_ac's 40 Monte Carlo samples, and the two tool faults | 82 |
| tests | `make test`, whose acceptance tests read the extracted benches of the run just made and simulate only the schematic netlists | 83 |
| wiring, MIM top plates | `make wiring` and `make mim` on the fresh extraction | none |

The counts of the sizing and the signoff run were taken at commit 156218c, and that of the tests at commit 468387b, by a wrapper on the PATH that logged every start of ngspice. The signoff run's count holds the command benches' own decks, and the tests' count the schematic runs of int_ac, int_op and gm_ac that tests/test_acceptance.py makes through `signoff sim`.

## Times on two cores

Each run is a clean clone of main with an empty HOME, run as `.ci/run` pinned to two cores. The second column ran with CI=true in this session's environment on cores 6 and 7, and the third as `taskset -c 0,1 bash .ci/run` with only PATH, PDK_ROOT, PDK, HOME, CI and LANG set.

| step | fb0ad7e (s) | fb0ad7e, second run (s) | c983f4d (s) |
|---|---|---|---|
| install and tool checks | 26 | 30 | 22 |
| device tables | 228 | 198 | 105 |
| sizing | 385 | 317 | 177 |
| tests | 1684 | 1757 | 242 |
| build netlists and layout | 2 | 2 | 2 |
| signoff run | 318 | 277 | 207 |
| wiring and MIM checks | 2 | 1 | 1 |
| total | 2645 | 2582 | 756 |

- fb0ad7e is the commit before this work, with 1084 tests passed and one listed miss, and its steps ran the tests before the build. The first column is the run that the repair issue quotes. The second ran while other work ran on the remaining cores, so its steps are a little slower than an idle machine's would be.
- c983f4d passed 1140 tests with the same listed miss, and the signoff run ended SIGNOFF OPEN with every failing row on signoff/pending. It ran on cores 0 and 1 while table tests of another worktree ran on two of the other six cores.

## Where the time went

- The acceptance tests simulated int_ac, gm_ac, int_quad, int_sine and trim_dc on the extracted netlist, int_ac's 40 Monte Carlo samples included, a few minutes before `signoff run` simulated the same benches on the same netlist. They now read that run (nanoquad.signoff_run): build/signoff/vco/report.json, whose inputs section holds the hash of every layout and netlist it was made from, and each bench's run folder, in which the bench writes the hash of the sizing that it simulated. A report that is missing, lacks a section, names a layout or netlist other than the present one or holds a run of another sizing fails the tests with a message, and so does a figure that a bench did not print. The GDS is written without timestamps, so a layout drawn again from the same sizing keeps its hash.
- The schematic runs stay in the tests. The schematic int_ac no longer runs its Monte Carlo samples at tt, which no test read.
- `nanoquad size` spent most of its time in table lookups. Each scalar lookup went through the interpolator's own call, whose checks cost six times the spline evaluation, and each pair's common source took 48 bisection steps. The lookup now calls the spline after its own bounds check, and false position with the Illinois halving reaches the same common source in 16 steps. The layout's share ran 30 decks a coupling pass and the mismatch line 56, each loading the models again. They now run one deck per corner and view and one deck in all, with the bias and the groups' shifts stepped inside the deck. The quadrature decks that the last coupling pass runs again unchanged are read back from a cache of the sizing's decks (nanoquad.spice.cached). With all of these the sizing file and build/predictions/vco.json came out byte for byte as before.
- The tables read the kit's library only as far as the FET models, stream their rawfile as ngspice runs and start ngspice on jemalloc, with every table equal to the bit to the former ones (doc/tables.md, Benchmark).
- The finger probe of the table checks runs its .op and both .ac analyses in one deck.
- int_sine and int_en run at coarser maximum steps on KLU, each checked once against a 50 ps run of the same deck (doc/loss_tracking.md, Transient steps).

# Loss tracking

Each integrator node loses current through its PMOS loads and the drains of its gm_units. At 1.08 V the loads sit close to vdsat, so the loss moves with the corner and with IABC, and the loop's net excess and quadrature error move with it (DR26). Each node therefore carries a loss_trim, a negative conductance that `nanoquad size` sizes so that the quadrature error theta_A - phi1 stays inside its budget. This note records the measures tried, in the architecture's order, with their figures, and what was chosen.

All conductances are differential and given in % of the integrator's transconductance g = N*gm/2 at the same current, which is also the node's susceptance at 40 MHz. One percent of g is 0.57 degree of loss angle. A loss is positive.

## The loss without tracking

`python3 benches/sweeps/loss_measures.py` on the sizing of this commit prints each node's loss from the tool's tables at IABC min, the 40 MHz current and IABC max, at balance and at the fundamental of 160 mV peak (the loads' DC transfer through the describing function). With the loads as sized (52 fingers of 4 um by 2 um):

| corner | IABC min | 40 MHz | IABC max |
|---|---|---|---|
| tt | 3.12 / 3.13 | 3.03 / 3.06 | 3.29 / 3.35 |
| ss_cold_low | 3.83 / 3.91 | 4.37 / 4.60 | 6.16 / 6.82 |
| ss_hot_low | 3.53 / 3.58 | 5.92 / 6.41 | 7.40 / 8.17 |
| ff_cold_high | 3.09 / 3.09 | 2.80 / 2.80 | 2.65 / 2.66 |
| ff_hot_low | 3.28 / 3.30 | 3.68 / 3.79 | 4.60 / 4.85 |

The spread is 2.65 to 8.17%. The units' drains give about 1.2% everywhere. The rest is the loads, whose conductance grows as their source-drain voltage falls toward vdsat at the 1.08 V corners and at the top of the IABC range, and grows again over a swing.

## Measure 1: load headroom

**Common-mode reference at the present current.** The tails' drain-source target was set at the IABC-max current. Following the tails' vdsat and the common source's drop at the present current, plus the 50 mV margin and its guard, lowers the target by 10 to 25 mV at the 40 MHz point. The same script gives:

| corner | IABC min | 40 MHz | IABC max |
|---|---|---|---|
| tt | 3.07 / 3.08 | 2.98 / 3.00 | 3.29 / 3.35 |
| ss_cold_low | 3.59 / 3.62 | 4.08 / 4.25 | 6.16 / 6.82 |
| ss_hot_low | 3.32 / 3.34 | 5.70 / 6.14 | 7.40 / 8.17 |
| ff_cold_high | 3.08 / 3.08 | 2.79 / 2.79 | 2.65 / 2.66 |
| ff_hot_low | 3.18 / 3.19 | 3.51 / 3.59 | 4.60 / 4.85 |

It takes 0.2 to 0.3 points off the lossy corners at 40 MHz and nothing at IABC max, where the target is already the present current's. The spread stays 2.65 to 8.17%. It was not adopted, and the bias cell may still take it up.

**Longer loads.** The loads' length was raised with the finger count that `nanoquad size` needs for headroom at IABC max:

| loads | spread (%) | spread (points) | node at tt, 40 MHz (fF) |
|---|---|---|---|
| 52 x 4 x 2 um | 2.65 to 8.17 | 5.51 | 277 |
| 72 x 4 x 3 um | 2.16 to 6.63 | 4.46 | 289 |
| 96 x 4 x 4 um | 1.94 to 5.73 | 3.79 | 304 |

The long loads triple the gate capacitance on G. benches/sweeps/cm_amplifier_trade.md measured the common-mode loop with 96 fingers of 4 um by 4 um on the schematic. The margin falls from 65.8 to 50.3 degrees with the 6.8 um Miller capacitors. More amplifier current or smaller Miller capacitors lower it further, because G becomes the loop's second pole. Only 9 um Miller capacitors hold 60 degrees (65.3 at ff_cold_high), which adds 54 fF to the node at tt, and G's slew falls from 0.052 to 0.021 V/us. With that node, three units per integrator no longer hold 40 MHz with the 10% tuning margin at ss_hot_low (the tool went to four units). The loads stay at 4 um by 2 um. The node_load is therefore unchanged, and so are its Miller capacitors, the common-mode phase margin (65.9 to 74.7 degrees) and G's slew.

## Measure 2: a trim bias that follows the loads

A bias that follows the loads' conductance has to sense it. A replica load at G with its drain a small step from the node's level shows gds times the step, 1 to 7% of its current for a 100 mV step. Against the replica's own mismatch (13.9 mV um for pfet_01v8_lvt, about 1% of current even for a replica as large as one load) that is no measure at all, which is DR27 again. A larger step gives a larger signal but follows the loss less well. The script fits the node's loss at 160 mV, over the five corners and three currents, to a fixed part plus a multiple of the replica's current deficit:

| step | replica's deficit | fit | residual |
|---|---|---|---|
| 100 mV | 1.1 to 6.6% | 1.82% + 90.3 x deficit | +/-1.05% |
| 150 mV | 1.7 to 16.5% | 2.37% + 34.0 x deficit | +/-1.18% |
| 200 mV | 2.4 to 40.6% | 2.75% + 13.2 x deficit | +/-1.52% |

At 150 mV a 1% mismatch of the deficit already moves the trim by 0.34 points. The residual is well below the +/-2.76 points that a fixed trim leaves, but the circuit has not been built: it needs a replica drain held at the node's level plus the step, a subtraction of two currents and a start from EN. It stays open on signoff/pending for the net-excess work, which needs the node's window narrower than a fixed trim gives.

## Measure 3: a servo

Not tried. A servo on a DC replica is set by its offset current (DR27), must settle from EN within the budget (DR28), copy a whole node (DR30) and take its test current from a gm_unit replica (DR31). A fixed trim holds the quadrature budget at 40 MHz, so a servo was not needed for this piece of work.

## The choice

Each node carries a loss_trim whose tails are counted fingers on VBN, so its conductance follows IABC and the units' gm. `nanoquad size` chooses its input length (3 or 4 um) and its tail fingers so that theta_A - phi1 stays within +/-1.5 degrees at every corner's 40 MHz point, at balance and at 115 and 160 mV peak, and is least over the IABC range. theta_A is taken with node B's pull through gm2 from the opened-loop deck (DR22), and the node's conductance carries what the extracted layout adds to it (doc/sizing.md, step 12). It chose 3 um inputs and 5 tail fingers a pair. The node's net conductance then spans -3.63 to +2.60% of g over the corners, both ends of the range and the amplitude window. The window of the specification is +/-4%.

An earlier sizing, made before the tool took the layout's share, chose 6 tail fingers; its node read 0.73 to 0.89 points below the tool's figure on the extracted benches, and ff_cold_high missed both the quadrature row (-1.57 degrees) and the conductance window (-4.18%). The layout's share is -0.63 to -0.70 uS at the 40 MHz points. It comes from the wiring and drawn diffusion on the common sources: on the extracted integrator at tt, taking every wiring capacitor off moved the node by +0.49 uS (+0.27 of it on the units' common sources and +0.21 on the trim's tails), and taking the drawn diffusion off as well moved it by +0.67 uS in all (scratch runs of int_ac's deck on edited copies of the extracted netlist, not committed).

At the IABC ends the error is not budgeted and reaches 2.31 degrees at ss_hot_low at IABC max (160 mV). The tune bench will judge it against its own rows once the VCO exists. Tighter tracking waits for measure 2.

## Results

The benches are `signoff sim signoff/vco.toml BENCH` on the extracted cells of the commit that adds the layout's share, as tests/test_acceptance.py runs them, against build/predictions/vco.json of the same sizing:

| corner | net conductance at 40 MHz (uS) bench / tool | at 160 mV (uS) bench / tool | theta_A - phi1 (deg) bench / tool | trim Gm(160 mV)/gm bench / tool |
|---|---|---|---|---|
| tt | -2.36 / -2.35 | -2.21 / -2.36 | -0.93 / -0.95 | 1.008 / 1.008 |
| ss_cold_low | -1.42 / -1.36 | | -0.39 / -0.42 | 1.013 / 1.012 |
| ss_hot_low | +0.11 / +0.01 | +0.67 / +0.49 | +0.86 / +0.83 | 0.984 / 0.984 |
| ff_cold_high | -2.45 / -2.42 | | -1.11 / -1.13 | 1.035 / 1.035 |
| ff_hot_low | -1.65 / -1.69 | | -0.24 / -0.27 | 1.008 / 1.009 |

- The node's conductance at 40 MHz is within 0.10 uS of the bench at the five corners (ff_hot_low from the int_ac run of `signoff run` on the same commit), against half a percent of gm (0.35 to 0.39 uS). On the schematic, less the layout's share, it is within 0.10 uS too (-1.68 against -1.69 uS at tt).
- At 160 mV the sine drive reads 0.15 and 0.18 uS above the tool at tt and ss_hot_low.
- The quadrature deck is within 0.03 degree of int_quad at every corner, and every corner holds the +/-1.5 degree row.
- The trim's describing function agrees to 0.001 at every corner. Its conductance at 160 mV stays within 3.5% of its small-signal value.
- The opened integrator's phase at 40 MHz is within 0.2 degree of int_ac at tt, ss_hot_low and ff_cold_high.

## Mismatch

The tool's mismatch line at tt (doc/sizing.md, step 13) is 0.31 uS, 0.42% of gm. Its largest shares are the benches' tail replica (0.20 uS, one finger that sets every tail), the trim's two tails (0.14 uS each) and the trim's small input fingers (0.07 uS each); the units and the common-mode amplifier give 0.02 uS or less a group.

The 40-sample Monte Carlo of int_ac at tt in the acceptance run of this commit gave a sigma of 0.32 uS, so the integrator_net_conductance_mc_pct row reads -4.39 to -1.94% at 3 sigma about a mean of -3.16%, and misses its -4% end. Scratch runs of the tool's own node deck on this sizing, with the kit's Monte Carlo switched on, checked the line further:

- seeds 1 to 40 gave 0.43 uS and seeds 101 to 140 gave 0.31 uS;
- for seeds 1 to 40 the line's group slopes, applied to every finger's vth0 shift as ngspice reported it (`show m : delvto`), gave 0.43 uS as well, and each group's spread agreed with its share, so the high run is a draw whose groups happened to move together, not a missing term;
- each finger's reported shift had the spread of the kit's constant over sqrt(W*L) (for example 12.1 mV against 10.9 mV for a trim tail finger, over 40 draws).

The line is therefore held as the tool's figure, and tests/test_acceptance.py holds the bench's 40-sample sigma within 22% of it, the band that a 40-sample sigma stays in 19 times in 20.

## From EN

int_en starts the node with its tails' gate and the reference at zero and brings them up with EN in 10 ns, with the next integrator's inputs on the node and its difference held. The outputs sit at the supply at first, because the loads are fully on while G sits low, and the common-mode amplifier slews G up on about 0.2 uA a branch into the loads' gates and the Miller capacitors, about 0.1 V/us (DR34). In the int_en runs of `signoff run` on this commit (2 ns steps, a 3 us record) the common mode came within 5 mV of its final level 1.69 us after EN at tt, 2.51 us at ss_hot_low and 0.91 us at ff_cold_high. At ss_cold_low it settled only 2.56 us after EN, inside the last 300 ns over which the final level is taken, and at ff_hot_low it had moved 24 mV of its 380 mV in 3 us, with G rising at 0.09 V/us from 0.29 V, so both read as the whole record, 2.98 us. The row asks 500 ns, a quarter of the 2 us budget from EN, which the loop's own settling from the kick shares, so it stands on signoff/pending. The fix is to hold G near its operating point while EN is low, with the bias cell's EN gating, rather than to buy slew with amplifier current, which costs the common-mode loop its phase margin (benches/sweeps/cm_amplifier_trade.md).

benches/sweeps/en_preset.py measured how far such a preset goes, at commit 83f89af with the script as committed after it (one unused import dropped). It runs int_en's deck on the tool's models of the extracted cells, with G held by an ideal switch at a preset while EN is low and let go as EN rises; the preset is G's level with the node biased (an operating point of the same deck) moved by an offset. The ideal switch and source stand for the bias cell, which is not drawn. Settling is int_en's measure (5 mV, final level over the last 300 ns):

| corner | G biased (V) | no preset | preset -50 mV | preset +0 mV | preset +50 mV | preset +100 mV |
|---|---|---|---|---|---|---|
| tt | 0.689 | 1503 ns | 925 ns | 583 ns | 291 ns | 363 ns |
| ss_cold_low | 0.369 | 2413 ns | 815 ns | 479 ns | 217 ns | 355 ns |
| ss_hot_low | 0.624 | 2980 ns | 844 ns | 526 ns | 130 ns | 334 ns |
| ff_cold_high | 0.790 | 911 ns | 1039 ns | 663 ns | 352 ns | 341 ns |
| ff_hot_low | 0.810 | 2980 ns | 839 ns | 474 ns | 195 ns | 320 ns |

Without a preset the models read within 0.2 us of int_en where both settle (1.50 against 1.69 us at tt, 0.91 against 0.91 at ff_cold_high). A preset at G's own level is not enough, because the outputs still start at the supply and the tails pull them down against loads that are fully on. A preset 50 to 100 mV above it, with the loads a little weak, brings every corner to 130 to 363 ns, inside the 500 ns row. G's biased level moves from 0.37 to 0.81 V over the corners, so the preset must track it: a diode-connected load finger in the bias cell carrying somewhat less than a load finger's share of the tail current would give such a level. That is for the bias cell to size and show.

## Transient steps

Every transient bench runs at the coarsest maximum step that holds its figures against a 50 ps run of the same deck. We take the coarsest step that keeps every corner tried within half of each tolerance, because the study is made once and a later sizing can move the error, and the time saved by the last factor of two is small. The tolerances are 0.1% in frequency, 0.5% in amplitude, 0.05 point of THD, 0.02 degree of phase and 2% of a settling time. For int_sine the phase tolerance applies to the node's admittance angle. Since net_conductance_160mv_pct is 100 G/B and the angle moves by d(G/B)/(1 + (G/B)^2), which is within 0.2% of d(G/B) inside the 4% window, 0.02 degree is 100 x 0.02 x pi/180 = 0.035 point of the figure.

benches/sweeps/transient_step.py made the tables below at commit fce62f5 on cores 2 and 3, one thread a run and at most two runs at once. It took the decks of a `signoff run` build of main at commit 602a3a6 on the extracted cells (the text the benches write at that commit), copied each run folder, changed only the tran line's print and maximum step (and added `.options klu` where a row says KLU), ran `ngspice -b` in the copy and then the bench's own post script with SIGNOFF_DIR at the copy. The commands were `python3 benches/sweeps/transient_step.py int_sine --klu 1562.5` and `python3 benches/sweeps/transient_step.py int_en --klu 20000`. The script as committed after it also drops a deck's own `.options klu` before it sets the solver, which changes nothing on the decks of 602a3a6. The ngspice times in those tables are wall times with another run on the other core. They scatter by up to about 30%, and the 50 ps run at tt took 51 to 71 s over five invocations of the script.

The post script of int_sine resamples the last 8 periods onto 256 points a period by linear interpolation, so the figures below carry the sampling's share as well as the integrator's. The record stays 12 whole periods at every step tried.

### int_sine

net_conductance_160mv_pct, with its change from the 50 ps run in points:

| maximum step | steps a period | tt | ss_hot_low | ngspice, tt / ss_hot_low (s) |
|---|---|---|---|---|
| 50 ps | 500 | -2.85965 | 0.82115 | 51.1 / 60.4 |
| 125 ps | 200 | -2.85895 (+0.0007) | 0.82098 (-0.0002) | 25.9 / 25.2 |
| 250 ps | 100 | -2.86108 (-0.0014) | 0.82079 (-0.0004) | 13.3 / 13.2 |
| 500 ps | 50 | -2.85983 (-0.0002) | 0.81790 (-0.0033) | 9.0 / 8.8 |
| 1 ns | 25 | -2.85477 (+0.0049) | 0.80800 (-0.0132) | 5.9 / 5.6 |
| 1.25 ns | 20 | -2.85107 (+0.0086) | 0.80045 (-0.0207) | 5.5 / 5.3 |
| 1.5625 ns | 16 | -2.84543 (+0.0142) | 0.78840 (-0.0328) | 4.1 / 4.9 |
| 1.5625 ns, KLU | 16 | -2.84543 (+0.0142) | 0.78843 (-0.0327) | 3.4 / 4.8 |
| 1.667 ns | 15 | -2.84337 (+0.0163) | 0.78380 (-0.0374) | 4.1 / 4.6 |
| 2.083 ns | 12 | -2.83405 (+0.0256) | 0.76156 (-0.0596) | 3.9 / 5.0 |
| 2.5 ns | 10 | -2.82501 (+0.0346) | 0.73194 (-0.0892) | 3.3 / 3.9 |
| 5 ns | 5 | -1.93276 (+0.9269) | 1.21992 (+0.3988) | 3.6 / 5.1 |

- 1 ns (SINE_STEPS = 25) is the chosen step. ss_hot_low sets it, and the change grows about as the square of the step there (0.013, 0.021 and 0.033 point at 1, 1.25 and 1.5625 ns), so 1 ns uses 38% of the tolerance. 1.5625 ns (16 steps a period) is the coarsest whole fraction of the period that holds at all, at 94% of the tolerance, and 15 steps a period read -0.0374 point at ss_hot_low.
- Past 1 ns the time hardly falls, and even the 5 ns runs take 3.6 to 5.1 s.
- With the runs of 1.5625 ns, the acceptance test's comparison at 160 mV read the sine drive 0.136 and 0.158 uS above the tool at tt and ss_hot_low (build/predictions of 602a3a6), against 0.154 and 0.176 uS at 125 ps and a limit of 0.37 and 0.39 uS.

### int_en

en_settle_ns where the common mode settles inside the record, with its change from the 50 ps run:

| maximum step | tt | ss_hot_low | ff_cold_high | ngspice, tt / ss_hot_low / ff_cold_high (s) |
|---|---|---|---|---|
| 50 ps | 1684.5 | 2508.8 | 910.6 | 384.5 / 420.9 / 475.7 |
| 1 ns | 1685.5 (+0.06%) | 2509.5 (+0.03%) | 910.5 (-0.01%) | 26.1 / 26.5 / 22.5 |
| 2 ns | 1685.0 (+0.03%) | 2510.8 (+0.08%) | 911.0 (+0.04%) | 13.2 / 13.6 / 15.7 |
| 4 ns | 1685.6 (+0.06%) | 2512.0 (+0.13%) | 910.0 (-0.07%) | 7.2 / 7.3 / 6.9 |
| 5 ns | 1689.0 (+0.27%) | 2514.2 (+0.22%) | 909.2 (-0.15%) | 7.7 / 9.1 / 5.7 |
| 10 ns | 1684.3 (-0.01%) | 2515.3 (+0.26%) | 909.8 (-0.09%) | 3.9 / 5.5 / 4.4 |
| 20 ns | 1687.2 (+0.16%) | 2531.3 (+0.90%) | 927.0 (+1.80%) | 3.2 / 4.1 / 3.2 |
| 20 ns, KLU | 1687.2 (+0.16%) | 2531.3 (+0.90%) | 927.0 (+1.80%) | 2.8 / 2.7 / 3.0 |
| 25 ns | 1696.9 (+0.74%) | 2526.3 (+0.70%) | 933.4 (+2.50%) | 3.0 / 3.9 / 3.0 |
| 30 ns | 1691.9 (+0.44%) | 2536.9 (+1.12%) | 943.4 (+3.59%) | 2.9 / 3.4 / 3.0 |
| 40 ns | 1711.9 (+1.63%) | 2516.5 (+0.31%) | 933.4 (+2.50%) | 2.6 / 3.1 / 2.9 |
| 50 ns | 1712.8 (+1.68%) | 2554.7 (+1.83%) | 933.1 (+2.46%) | 2.7 / 3.1 / 3.0 |

At ss_cold_low and ff_hot_low the figure is the whole record (2980 ns) at every step, so there we compare the common mode's final level (its mean over the last 300 ns), which must stay within 5 mV, and the time from EN of its last entry into 5 mV of that level, which must stay within 2%:

| maximum step | ss_cold_low, entry (ns) / final (mV) | ff_hot_low, entry (ns) / final (mV) | ngspice, ss_cold_low / ff_hot_low (s) |
|---|---|---|---|
| 50 ps | 2559.0 / 788.29 | 1986.7 / 1057.83 | 417.8 / 408.4 |
| 1 ns | 2559.5 (+0.02%) / 788.29 | 1987.5 (+0.04%) / 1057.83 | 24.5 / 21.3 |
| 2 ns | 2558.7 (-0.01%) / 788.29 | 1989.0 (+0.12%) / 1057.82 | 14.1 / 11.0 |
| 4 ns | 2559.7 (+0.03%) / 788.27 | 1995.2 (+0.43%) / 1057.80 | 8.2 / 7.3 |
| 5 ns | 2559.7 (+0.03%) / 788.27 | 1990.4 (+0.19%) / 1057.83 | 6.7 / 6.2 |
| 10 ns | 2564.6 (+0.22%) / 788.27 | 1997.0 (+0.52%) / 1057.78 | 4.4 / 3.8 |
| 20 ns | 2575.2 (+0.63%) / 788.23 | 2015.8 (+1.46%) / 1057.73 | 3.2 / 3.0 |
| 20 ns, KLU | 2575.2 (+0.63%) / 788.23 | 2015.8 (+1.46%) / 1057.73 | 3.0 / 2.4 |
| 25 ns | 2570.2 (+0.44%) / 788.24 | 2005.8 (+0.96%) / 1057.84 | 3.1 / 2.8 |
| 30 ns | 2583.8 (+0.97%) / 788.23 | 2035.8 (+2.47%) / 1057.74 | 3.0 / 2.7 |
| 40 ns | 2643.8 (+3.31%) / 788.42 | 2006.4 (+0.99%) / 1057.75 | 3.1 / 2.6 |
| 50 ns | 2672.0 (+4.42%) / 788.29 | 2079.2 (+4.66%) / 1057.55 | 2.7 / 2.4 |

- 10 ns (EN_STEP_NS = 10) is the chosen step, with at most +0.52% (ff_hot_low's entry) against the 2%. 20 ns is the coarsest step that holds at all five corners, and every step from 1 to 20 ns holds at each of them, but ff_cold_high reads +1.80% there (16.4 of the 18.2 ns allowed), and 25 ns reads +2.50%.
- The settling time is read at a time point, so above about 10 ns the change follows where the points fall more than the step itself, and a coarser step can read closer (40 ns at ss_hot_low).
- The final levels agree within 0.3 mV at every step. EN's 10 ns rise is still resolved at 20 ns, because the pwl source's corners at 20 and 30 ns are time points of the record and ngspice takes steps of 0.25 to 3.4 ns between them.

### KLU

Each bench's former and chosen steps were timed again with each solver, one run at a time on one core and three times each, with `python3 benches/sweeps/transient_step.py int_sine --steps-ps 125 1562.5 --timing 3` on core 2 and `python3 benches/sweeps/transient_step.py int_en --steps-ps 2000 20000 --timing 3` on core 3 at the same commit. Median ngspice wall times, Sparse 1.3 / KLU:

| bench | corner | former step (s) | chosen step (s) |
|---|---|---|---|
| int_sine | tt | 20.21 / 17.75 | 3.71 / 3.28 |
| int_sine | ss_hot_low | 23.11 / 16.20 | 4.49 / 4.31 |
| int_en | tt | 12.05 / 9.37 | 2.94 / 2.71 |
| int_en | ss_hot_low | 10.46 / 9.91 | 3.21 / 2.90 |
| int_en | ff_cold_high | 12.73 / 9.95 | 3.08 / 2.76 |
| int_en | ss_cold_low | 13.85 / 11.73 | 3.26 / 2.72 |
| int_en | ff_hot_low | 9.89 / 8.84 | 2.91 / 2.83 |

At the chosen steps KLU saves 3 to 17% (4 to 12% for int_sine), and it moved no figure by more than 0.00004 point or 0.001 ns. ngspice accepts `.options klu` in both decks ("Using KLU as Direct Linear Solver"), so both decks carry it. With the steps, int_sine runs 5.4 to 6.2 times and int_en 3.5 to 5.1 times faster than at 125 ps and 2 ns on Sparse 1.3.

With 1.5625 ns and 20 ns on KLU, `signoff sim signoff/vco.toml int_sine int_en -j 2` on cores 2 and 3 read -2.8454 and 0.78843% for int_sine and 1687.2, 2980, 2531.3, 927 and 2980 ns for int_en at tt, ss_cold_low, ss_hot_low, ff_cold_high and ff_hot_low, as the KLU rows above, and en_cm_error_mv, which no row holds, moved by at most 0.09 mV from the 2 ns run. With the chosen 1 ns and 10 ns on KLU, the same command at commit 8dd5009 with the two constants set, on cores 6 and 7, read -2.85477 and 0.808034% for int_sine and 1684.31, 2980, 2515.26, 909.781 and 2980 ns for int_en, within 0.0001 point and 0.05 ns of the Sparse 1.3 rows of the same steps above. Both benches at their seven corners took 21 s on those two cores.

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

# Common-mode amplifier against Miller capacitors with the long loads

node_load's common-mode loop has two stages. The amplifier, two sense pairs folded through the S, F and M mirrors, drives G, and the PMOS loads turn G into the output common-mode level. A MIM from each output to G compensates the loop. Moving the loads to L = 4 um with 96 fingers of 4 x 4 um a wire raises G's capacitance from 2.5 to 3.1 pF to 8.7 to 11.1 pF at the present MIMs. We measured what that costs the loop, and what more amplifier current and smaller Miller capacitors buy back.

The answer is the opposite of what we planned. With G this heavy, smaller Miller capacitors and more amplifier current both cost phase margin, and no variant of the planned grid holds 60 degrees at every corner. Larger Miller capacitors at the present amplifier current restore it: 9 um MIMs hold 65.3 degrees or more.

## Runs

`benches/sweeps/cm_amplifier_trade.py` writes each variant into a scratch copy of design/vco.sizing.toml and renders cells/*.spice from it. It then runs int_ac and int_op with `signoff sim ... --schematic` at tt, ss_cold_low, ss_hot_low, ff_cold_high and ff_hot_low, adds three decks of its own built on int_ac's deck, and writes the committed netlists back. Two corners run at a time, each ngspice on one thread, with the benches' fixed seed.

| run | command | commit |
|---|---|---|
| planned grid | `.venv/bin/python3 benches/sweeps/cm_amplifier_trade.py` | f1daa46, product files as at 223bb89 |
| larger MIMs | `.venv/bin/python3 benches/sweeps/cm_amplifier_trade.py --factor 1 --side 7.5 --side 8 --side 8.5 --side 9 --side 10` with `--variant` naming the five and `--out build/sweeps/cm_amplifier_trade_wide` | 4a56aa9, which only adds `--side` and `--factor` |

A variant l4-cS-tK has the long loads, Miller MIMs of S x S um, and K tail fingers a branch in the amplifier (sense_tail_fingers), with mirror_fingers and sink_fingers at 2K so that their densities stay put. sense_fingers stays at 1. One variant at one corner takes about 80 s of one core, most of it in the step transient, so the 80 runs of the grid took under an hour two at a time and we did not prune it.

## Figures

- f_int, the gain at 1 kHz, the phase at 40 MHz, the common-mode phase margin and error are int_ac's. When int_ac's post script cannot take one figure it prints none, so the sweep then takes the others from int_ac's data with the same measure calls and marks the run failed.
- The node capacitance is the imaginary part of the differential admittance across OUTP and OUTN at 40 MHz, divided by omega, with an AC current driven into OUTP and out of OUTN and the inputs at AC ground. It is the bench's whole node: the DUT, the next integrator's inputs and 20 fF a pin, with no wiring. The extracted node adds about 73 fF (node_ff). As a check, 2 pi f_int C is the same for every variant within 0.3% at each corner (67.1 uS at tt), so the admittance accounts for the shift in f_int.
- G's capacitance is the admittance into G at 1 MHz with both outputs held at AC ground by 1 F, so both Miller MIMs count whole.
- The amplifier current is the sum of the drain currents of xds, xms, xdf and xmf at int_ac's operating point, which is all that the amplifier takes from VDD.
- The step transient runs on int_ac's bench. VCM steps up by 100 mV and back, with 1 ns edges 1.5 us apart. The G slew is the largest |dV(G)/dt| over 4 ns, taken from 10 ns after each edge. The output slew is the same measure for the output common mode. VBN then steps in 10 ns from its 40 MHz level to its IABC-max level and back, 4 us apart. The settling time is how long the output common mode takes to come within 5 mV of where it ends.
- The headroom figures are int_op's, at the 40 MHz current and at IABC max.

The transient needed two changes to int_ac's bench, both in the sweep's own deck:

- The bench's tail servo, an ideal gain of 200 with no pole, runs away within 0.25 us of a transient even with nothing stepped. The step deck drives VBN from a source at the levels the servo settles to in a DC run.
- On the schematic the loss trim outweighs the node's loss, so the integrator's phase at 40 MHz lags (-1.3 to -3.7 degrees now, -2.7 to -4.6 with the long loads). In a transient the open node's difference runs off with a time constant of about 0.4 us and sits at +/-175 mV. A 1 kOhm resistor across the outputs holds the difference and carries no common-mode current.

## Results

Each row gives a variant's worst case over the five corners. "tt" columns are at tt. Least headroom is at the 40 MHz current and at IABC max.

| variant | least CM PM (deg) | corner | node at tt (fF) | G at tt (pF) | amplifier at tt (uA) | least G slew (V/us) | least output slew (V/us) | longest settling (us) | least headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|
| baseline | 65.8 | ff_cold_high | 184 | 2.74 | 0.79 | 0.052 | 0.88 | 0.65 | 64.9 / 55.0 |
| l4-c6.8-t1 | 50.3 | ff_cold_high | 203 | 9.77 | 0.79 | 0.021 | 0.62 | 2.15 | 65.1 / 54.7 |
| l4-c6.8-t2 | 34.5 | ff_cold_high | 203 | 9.78 | 1.54 | 0.035 | 0.93 | 1.47 | 39.4 / 23.7 |
| l4-c6.8-t4 | 19.3 | ff_cold_high | 203 | 9.78 | 2.97 | 0.051 | 1.26 | 1.41 | -11.7 / -28.0 |
| l4-c5.0-t1 | 33.4 | ff_cold_high | 181 | 9.69 | 0.79 | 0.022 | 0.76 | 2.40 | 65.1 / 54.7 |
| l4-c5.0-t2 | 17.7 | ff_cold_high | 181 | 9.69 | 1.54 | 0.037 | 1.11 | 1.97 * | 39.4 / 23.7 |
| l4-c5.0-t4 | 3.9 | ff_cold_high | 182 | 9.69 | 2.97 | 0.054 | 1.49 | 3.96 * | -11.7 / -28.0 |
| l4-c4.0-t1 | 23.6 | ff_cold_high | 172 | 9.65 | 0.79 | 0.023 | 0.83 | 2.70 | 65.1 / 54.7 |
| l4-c4.0-t2 | 9.0 | ff_cold_high | 172 | 9.65 | 1.54 | 0.038 | 1.21 | 3.42 * | 39.4 / 23.7 |
| l4-c4.0-t4 | -3.7 | ff_cold_high | 172 | 9.66 | 2.97 | 0.056 | 1.61 | 4.00 * | -11.7 / -28.0 |
| l4-c3.0-t1 | 14.8 | ff_cold_high | 165 | 9.62 | 0.79 | 0.024 | 0.90 | 3.31 * | 65.1 / 54.7 |
| l4-c3.0-t2 | 1.5 | ff_cold_high | 165 | 9.62 | 1.54 | 0.040 | 1.30 | 3.99 * | 39.4 / 23.7 |
| l4-c3.0-t4 | -10.2 | ff_cold_high | 165 | 9.63 | 2.97 | 0.058 | 1.72 | 4.00 * | -11.7 / -28.0 |
| l4-c2.0-t1 | 7.9 | ff_cold_high | 159 | 9.60 | 0.79 | 0.024 | 0.96 | 3.97 * | 65.1 / 54.7 |
| l4-c2.0-t2 | -4.2 | ff_cold_high | 159 | 9.60 | 1.54 | 0.040 | 1.38 | 4.00 * | 39.4 / 23.7 |
| l4-c2.0-t4 | -15.1 | ff_cold_high | 160 | 9.61 | 2.97 | 0.059 | 1.81 | 4.00 * | -11.7 / -28.0 |
| l4-c7.5-t1 | 55.9 | ff_cold_high | 213 | 9.81 | 0.79 | 0.021 | 0.57 | 2.03 | 65.1 / 54.7 |
| l4-c8.0-t1 | 59.4 | ff_cold_high | 221 | 9.85 | 0.79 | 0.021 | 0.54 | 2.04 | 65.1 / 54.7 |
| l4-c8.5-t1 | 62.6 | ff_cold_high | 229 | 9.88 | 0.79 | 0.021 | 0.51 | 2.04 | 65.1 / 54.7 |
| l4-c9.0-t1 | 65.3 | ff_cold_high | 238 | 9.92 | 0.79 | 0.021 | 0.48 | 2.04 | 65.1 / 54.7 |
| l4-c10.0-t1 | 69.9 | ff_cold_high | 258 | 9.99 | 0.79 | 0.020 | 0.42 | 1.91 | 65.1 / 54.7 |

A star marks a variant whose output common mode was still moving at the end of a 4 us window, so its settling time is a lower bound. These are the variants that ring.

Failed runs:

- int_ac on the baseline at ss_cold_low: the post script refuses the gain because it is not flat at 1 kHz (84 dB there and 74.5 dB a decade up). The loss trim nearly cancels the node's loss at that corner. The other figures of that run come from its data.
- int_ac at ff_hot_low for every four-finger variant: the loop gain starts at -163 to -172 degrees at 1 kHz, which the post script refuses, so these variants have no phase margin at that corner. The amplifier's own tails keep less than 5 mV over vdsat there (see below).

## Why the trade runs backwards

The loads and the output common-mode capacitance form the loop's second stage, and G is its first stage's output. In the usual two-stage estimate, the crossover is gm_amp/C_c and the second pole is near gm_load C_c/(C_G C_out) once C_G is much larger than C_c. The margin then goes with C_c^2/(gm_amp C_G). With G at about 10 pF against two MIMs of 0.1 pF, we are well into that region.

- The heavier G alone takes 6 to 16 degrees off the margin, most at tt and the ff corners: l4-c6.8-t1 falls to 50.3 degrees at ff_cold_high, against 65.8 for the baseline.
- At ff_cold_high each step down in Miller side loses 7 to 17 degrees, and each doubling of the amplifier current loses 11 to 16.
- The loop gains agree. At ff_cold_high the phase at 2 MHz falls from -108 degrees (baseline) to -128 degrees with the long loads. With 4 um MIMs, the gain at 1 MHz rises by 5 dB and the phase at 2 MHz reaches -139 degrees.
- More tail fingers also take headroom from the amplifier. With sense_fingers at 1, the sense pairs run at two and four times their density, their common source falls, and the tails xta and xtb keep only 23.7 mV at ss_hot_low with two fingers. With four fingers their headroom at IABC max is negative at four corners. Scaling sense_fingers as well would restore the headroom but not the margin, because a pair in weak inversion has the gm of its current whatever its width.

Larger MIMs at one finger are the working direction, so the second run went up in side from 6.8 um.

## Recommendation

We recommend l4-c9.0-t1: loads of 96 fingers of 4 x 4 um a wire, Miller MIMs of 9 x 9 um, and the amplifier as now (one tail finger a branch, two mirror and two sink fingers). It is the smallest MIM that keeps 5 degrees over the row at every corner. 8.5 um keeps only 2.6 degrees at ff_cold_high. That is little more than the extracted integrator has lost against the schematic before, 0.9 degree at tt and a further 0.8 degree from Magic's met4 over the MIMs (doc/integrator.md).

| corner | f_int (MHz) | gain at 1 kHz (dB) | phase at 40 MHz (deg) | CM PM (deg) | CM crossover (MHz) | CM error (mV) | node (fF) | G (pF) | amplifier (uA) | G slew (V/us) | output slew (V/us) | settling (us) | headroom 40 MHz / IABC max (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 44.8 | 33.6 | -3.81 | 68.6 | 1.28 | 4.7 | 238 | 9.92 | 0.79 | 0.022 | 0.60 | 1.41 | 85.1 / 64.6 |
| ss_cold_low | 42.9 | 36.9 | -3.42 | 75.3 | 1.13 | 4.7 | 265 | 8.87 | 0.72 | 0.022 | 0.49 | 1.36 | 74.5 / 54.7 |
| ss_hot_low | 43.0 | 47.0 | -2.71 | 75.6 | 0.98 | 3.5 | 265 | 11.23 | 1.09 | 0.022 | 0.48 | 1.07 | 75.9 / 59.5 |
| ff_cold_high | 46.0 | 33.3 | -3.98 | 65.3 | 1.45 | 6.9 | 219 | 8.96 | 0.61 | 0.022 | 0.64 | 2.04 | 94.7 / 66.4 |
| ff_hot_low | 45.8 | 36.1 | -3.42 | 66.0 | 1.23 | 10.8 | 222 | 11.10 | 0.90 | 0.021 | 0.59 | 1.58 | 65.1 / 69.5 |

The committed sizing, on the same benches:

| corner | f_int (MHz) | gain at 1 kHz (dB) | phase at 40 MHz (deg) | CM PM (deg) | CM crossover (MHz) | CM error (mV) | node (fF) | G (pF) | amplifier (uA) | G slew (V/us) | output slew (V/us) | settling (us) | headroom 40 MHz / IABC max (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.0 | 38.7 | -3.44 | 69.3 | 2.31 | 5.0 | 184 | 2.74 | 0.79 | 0.054 | 1.11 | 0.49 | 85.5 / 65.0 |
| ss_cold_low | 56.0 | failed | -2.53 | 75.3 | 2.02 | 4.5 | 203 | 2.48 | 0.72 | 0.054 | 0.88 | 0.42 | 74.8 / 55.0 |
| ss_hot_low | 56.9 | 37.0 | -1.28 | 74.9 | 1.84 | 3.8 | 200 | 3.12 | 1.09 | 0.053 | 0.92 | 0.36 | 76.2 / 60.7 |
| ff_cold_high | 58.8 | 37.2 | -3.71 | 65.8 | 2.61 | 7.3 | 172 | 2.46 | 0.61 | 0.058 | 1.18 | 0.65 | 95.2 / 66.8 |
| ff_hot_low | 59.6 | 47.4 | -2.76 | 66.1 | 2.29 | 11.4 | 171 | 3.06 | 0.90 | 0.052 | 1.14 | 0.46 | 64.9 / 70.1 |

What it costs:

- The node grows from 184 to 238 fF at tt on the schematic. 19 fF of that is the long loads' drains and 35 fF the larger MIMs. f_int at tt falls from 58.0 to 44.8 MHz. On the extracted node, about 267 fF now, the units need roughly 20% more transconductance for 40 MHz, and `nanoquad size` has to be run again with the new loads.
- G slews at 0.021 to 0.022 V/us on the VCM step, against 0.052 to 0.058. On that step G moves by about 2 mV at most, because the outputs take it up through the Miller capacitors. The output common mode follows at 0.48 to 0.64 V/us, against 0.88 to 1.18.
- After the 10 ns step in VBN, the output common mode settles within 5 mV in at most 2.04 us, against 0.65 us. The step itself pulls the output common mode 290 to 790 mV away in every variant, because the units' current changes faster than any of these loops can follow.
- The headroom does not change: 65.1 mV at 40 MHz and 54.7 mV at IABC max, both least at ss_cold_low or ff_hot_low, against 64.9 and 55.0 now.
- With the longer loads the node loses less, so the phase at 40 MHz lags by another 0.3 to 1.4 degrees. The loss trim should be sized again with the loads.

Not yet measured: the extracted cells, and the 25 fF that node_load's layout puts from each wire to G, which adds about 15% to a 9 um Miller capacitor. We also did not try amplifier currents below one tail finger, which by the same estimate would allow smaller MIMs. Nor did we look at mismatch.

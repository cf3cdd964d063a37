# node_load and the integrator

The integrator is the loop's repeated block. Two gm_units drive one differential node, the node's node_load holds its common-mode level and supplies the units' current, and a floating MIM capacitor across the node integrates the units' output current. The VCO uses one integrator for node A and one for node B.

Each node has exactly one common-mode loop, the one in its node_load. The gm_units carry no load and no common-mode circuit of their own, so they only steer current (DR12).

## Ports

| cell | port | direction | description |
|---|---|---|---|
| both | OUTP, OUTN | output | the differential node |
| both | VCM | input | common-mode reference, a gate only |
| both | VBN | input | tail gate of the gm_units, also the current reference of the common-mode amplifier |
| both | VDD, VSS | supply | 1.2 V +/-10% and ground |
| integrator | INP, INN | input | differential input, at the driving node's common-mode level |

## node_load

The loads are two pfet_01v8_lvt devices of 52 fingers, 4 um by 2 um each, one on each wire, with their gates on the common node G. `nanoquad size` sizes them so that at the IABC-max current (36 uA a wire with three units) and a 160 mV swing extreme they keep 50 mV over vdsat and a 10 mV guard at every corner (doc/sizing.md). ss_hot_low, where vdsat is highest against a 1.08 V supply, sets the count.

The common-mode amplifier senses the node at gates only, so it puts no resistive load on the integrator node. Two nfet_01v8_lvt pairs compare OUTP and OUTN with VCM. The sense sides (gates on OUTP and OUTN) feed the PMOS diode S, and the reference sides feed the PMOS diode F. S is mirrored straight into G, and F is folded through the NMOS diode M and mirrored out of G, so a rising output level raises G and turns the loads down. The two-pair arrangement makes the summed reference current independent of the differential swing to first order.

The stack had to be folded because of ss_cold_low. There the load gates sit near 0.35 V, so an NMOS pair whose output drives G directly, or whose reference side sits on a diode that is the loads' own master, keeps less than 30 mV over vdsat at a swing extreme. The sense devices are long (0.5 um by 4 um), so their common source sits low enough for the PMOS diodes above them, and the diodes are wide (2 um by 1.5 um) for the same reason. Every current of the amplifier is one gm_unit tail finger on VBN, so it follows IABC, about 0.2 uA a pair at tt.

The loop is compensated by a MIM capacitor of 6.8 um by 6.8 um from each output to G, which splits the poles of G and of the node's common-mode capacitance. At the low MIM corner the phase margin was 58 degrees with 5.9 um capacitors, which is why they are this size. The differential signal sees G as a quiet node, so each Miller capacitor adds to its wire's capacitance like a grounded one.

| device | gate | drain | source | fingers | W x L (um) |
|---|---|---|---|---|---|
| xlp, xln | G | OUTP, OUTN | VDD | 52 each | 4 x 2 |
| xsp, xsn | OUTP, OUTN | S | TA, TB | 1 each | 0.5 x 4 |
| xrp, xrn | VCM | F | TA, TB | 1 each | 0.5 x 4 |
| xta, xtb | VBN | TA, TB | VSS | 1 each | 0.5 x 0.5 |
| xds, xms | S | S, G | VDD | 2 each | 2 x 1.5 |
| xdf, xmf | F | F, M | VDD | 2 each | 2 x 1.5 |
| xdm, xmm | M | M, G | VSS | 2 each | 0.5 x 2 |
| xcp, xcn | MIM | top OUTP, OUTN | bottom G | | 6.8 x 6.8 |

## The integrator

Three gm_units share INP, INN, OUTP, OUTN and VBN. `nanoquad size` chose three, because with the next integrator's input wiring and the phase MIMs counted two units reach only 43.3 MHz at IABC max at ss_hot_low, inside the 10% tuning margin (doc/sizing.md). The floating capacitor is two antiparallel cap_mim_m3_1 of 2.05 um by 2.05 um, one with its bottom plate on OUTP and one on OUTN, so that both wires carry one bottom plate and the node stays balanced. The total differential capacitance that 40 MHz needs at tt is N*gm/(4*pi*f), about 267 fF on the extracted cell at tt (DR23). The MIM pair, the Miller capacitors, the next integrator's inputs and their wiring, the 20 fF pin loads and the devices' own capacitance make it up.

All sizes are in design/vco.sizing.toml under [node_load], [loss_trim] and [integrator], which the netlist templates (cells/node_load.spice.j2, cells/loss_trim.spice.j2, cells/integrator.spice.j2) and the layout generators both read.

## loss_trim

loss_trim is a gm_unit whose inputs are its own outputs, so that it loads the node with a negative conductance set by its tail fingers on VBN (ports OUTP, OUTN, VBN, VSS). Its input fingers are 0.5 um wide, one small and eight big in each pair. `nanoquad size` chooses their length (3 um) and the tail fingers (6 a pair) for the loop's quadrature error (doc/loss_tracking.md).

At 4 um inputs the cell measured 29.8 um by 15.2 um (453 um2), and at 3 um it is 362 um2, inside its own P+ guard ring tied to VSS. Four rows hold a quarter of each big device, pair one on the left and pair two mirrored on the right, two rows above a row of the two small fingers and two turned ones below it. Each small finger's gate sits over the middle of its big device, so each pair's devices share a centroid, and the drains of every diffusion are at its ends, so the common sources never meet in the middle. Each small finger's drain rises straight onto a big gate of its net in the row above, and its source and gate jog to strips of their nets in the rows next to it. The two rows on each side of the small row join their strips straight in met1.

The tail rows lie beyond the two channels, each holding half of every tail (the upper row the larger half when the count is odd), so the layout follows tail_fingers from 2 up. Each common source keeps to its own half of the cell and joins its two channels through one met3 link, and the two output straps see mirrored wiring: in its own extraction OUTP and OUTN each carry 15.9 fF of wiring, and s1 and s2 couple by 0.04 fF. The layout draws one small finger with 8, 24, 40 ... big ones and refuses other ratios.

In the integrator the loss_trim's ring stands on the top unit's ring, and the OUTP, OUTN and VBN trunks run on up through it onto its straps, the two outputs to the same height. With 4 um inputs this added 17.2 fF to each wire and made the integrator 31.96 um by 140.55 um (4492 um2, from 4014 um2). The node's wiring figure is now 82.3 fF on the extraction of this commit, against the specification's 83.6 fF from the 4 um trim.

## Benches

Both benches are command benches (benches/integrator.py) that simulate the extracted integrator.

- The bias is that of the gm_unit benches: a replica input finger at the unit's density over the tails' drain-source target makes VCM, and a servoed tail finger makes VBN.
- The inputs are driven differentially at the output's own common-mode level, taken through a filter that holds it at DC only.
- Each output is loaded by the next integrator, the same cell as the DUT and extracted when the DUT is, with its outputs held at the reference, and by 20 fF. The node therefore carries the next stage's input wiring as it will in the loop (DR38).
- int_ac runs the operating point and two .ac analyses at the 40 MHz tail current. The first drives the input and gives the integration frequency, the gain at 1 kHz and the phase at 40 MHz. The second drives VCM through a zero source and gives the common-mode loop's closed-loop response H. The loop gain is H/(1-H), because VCM enters the sense pairs exactly as the output level does.
- int_op holds the output difference at +/-160 mV with a bench current servo, as the capacitor current does in the loop, for each of +/-160 mV at the input. It lists every device at the 40 MHz and IABC-max currents, and benches/headroom_post.py takes the least vds - vdsat, with shorted dummies left out.
- int_sine and int_en are transients, described with the loss tracking (doc/loss_tracking.md). Each runs at the coarsest maximum step that holds its figures within half of each tolerance against a 50 ps run of the same deck, 1 ns (25 steps a period) and 10 ns, and solves with KLU. The study is in doc/loss_tracking.md (Transient steps).

The loop-gain method was held against Tian's probe at G on the schematic at tt, ss_hot_low and ff_cold_high during design. The phase margins agreed within 0.6 degree and the crossovers within 3%. tests/test_integrator_bench.py repeats the comparison at tt.

## Results

### With loss_trim, extracted

`signoff sim signoff/vco.toml int_ac`, `int_quad` and `int_op` at each corner on the extracted cells of the commit that adds doc/loss_tracking.md (3 um trim inputs, 6 tail fingers a pair). The int_ac runs were made with the bench of commit 78607fe, before its sweeps started at 1 Hz and before its damping of the differential mode during the common-mode run; int_ac at tt with the final bench gave the same figures within 0.02 degree of phase margin. drc, lvs and pex passed for gm_unit, node_load, loss_trim and the integrator. The net conductance is the real part of the node's admittance at 40 MHz over its susceptance, and the quadrature figure is node A's phase with node B attached (int_quad).

| corner | f_int (MHz) | DC gain (dB) | phase at 40 MHz (deg) | net conductance (%) | theta_A - phi1 (deg) | CM phase margin (deg) | CM error (mV) | headroom 40 MHz / IABC max (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 39.06 | 30.4 | -2.17 | -3.83 | -1.36 | 68.9 | 4.6 | 81.5 / 64.9 |
| ss_cold_low | 38.90 | 35.4 | -1.55 | -2.48 | -0.81 | 74.5 | 4.8 | 71.6 / 55.0 |
| ss_hot_low | 39.00 | 48.3 | -0.25 | -0.50 | +0.49 | 74.7 | 3.3 | 70.7 / 59.5 |
| ff_cold_high | 39.09 | 29.5 | -2.44 | -4.18 | -1.57 | 65.9 | 6.9 | 91.4 / 66.8 |
| ff_hot_low | 39.12 | 33.5 | -1.54 | -3.00 | -0.66 | 66.4 | 10.7 | 70.4 / 68.6 |

The trim is sized for the loop's quadrature error, in which node B's pull through gm2 adds about half a degree of effective loss at node A (DR22). With node B held, as in int_ac, the node reads over-cancelled and the opened integrator lags. doc/loss_tracking.md gives the tool's figures beside these.

### Parted common sources, extracted

`signoff sim signoff/vco.toml int_ac` at each corner on the extracted cells at commit 4d70ad8 (three units, 52 load fingers, 2.7 um phase MIMs), each output loaded by the next extracted integrator. The tool's figures are those of build/predictions/vco.json for the same sizing. drc, lvs and pex passed for gm_unit, node_load and the integrator.

| corner | f_int (MHz) bench / tool | gain at 1 kHz (dB) bench / tool | phase at 40 MHz (deg) bench / tool | CM phase margin (deg) | CM error (mV) |
|---|---|---|---|---|---|
| tt | 39.55 / 40.02 | 30.4 / 30.4 | +1.42 / +1.74 | 68.7 | 5.1 |
| ss_cold_low | 39.34 / 39.99 | 27.7 / 27.5 | +1.88 / +2.22 | 74.3 | 4.4 |
| ss_hot_low | 39.36 / 40.00 | 25.4 / 25.6 | +2.78 / +3.05 | 73.7 | 3.9 |
| ff_cold_high | 39.67 / 40.03 | 30.9 / 30.9 | +1.20 / +1.55 | 65.9 | 7.3 |
| ff_hot_low | 39.55 / 39.98 | 28.8 / 29.0 | +1.90 / +2.21 | 65.8 | 11.6 |

The extracted phase fell from +5.8 to +7.3 degrees to +1.2 to +2.8 degrees, which is now mostly the node's loss angle (1.6 to 3.0 degrees). The tool predicts f_int within 1.7% and the unit's own phase within 0.03 degree (doc/gm_unit.md), but it reads the integrator's phase 0.28 to 0.35 degree high. That miss is listed in tests/test_acceptance.py and on signoff/pending.

benches/sweeps/integrator_breakdown.py takes a completed int_ac run, removes one class of extracted capacitor from every integrator in the bench, runs the deck again and prints the phase. At tt, on the run above:

| removed | phase at 40 MHz (deg) | cost (deg) | f_int (MHz) |
|---|---|---|---|
| nothing | +1.415 | | 39.55 |
| every capacitor on the units' common sources | -0.152 | +1.567 | 40.76 |
| the node's wiring to other nets | +1.376 | +0.039 | 49.16 |
| the coupling between OUTP and OUTN | +1.537 | -0.121 | 43.04 |
| every extracted capacitor | +0.926 | +0.489 | 63.12 |

The common sources' wiring still costs 1.57 degrees, and the phase MIMs take it back. The node's own wiring costs little phase, but it and the next stage's inputs set f_int.

### Generated sizing, two units, extracted

`signoff run signoff/vco.toml` on the earlier two-unit sizing that `nanoquad size` wrote (36 load fingers, 6.35 uA a pair at tt), at the commit that adds doc/sizing.md, with the next integrator's inputs from the schematic. drc, lvs and pex passed for gm_unit, node_load and the integrator. f_int is a row at tt only, and doc/sizing/checks.md gives it at four corners.

| corner | f_int (MHz) | gain at 1 kHz (dB) | phase at 40 MHz (deg) | CM phase margin (deg) | CM error (mV) | headroom 40 MHz / IABC max (mV) |
|---|---|---|---|---|---|---|
| tt | 40.0 | 30.3 | +5.93 | 68.2 | 5.1 | 84.7 / 65.1 |
| ss_cold_low | - | 27.6 | +6.34 | 73.8 | 4.5 | 73.8 / 55.2 |
| ss_hot_low | - | 25.0 | +7.29 | 72.9 | 3.8 | 74.6 / 64.4 |
| ff_cold_high | - | 30.9 | +5.77 | 65.3 | 7.4 | 94.9 / 67.0 |
| ff_hot_low | - | 28.7 | +6.44 | 64.7 | 11.6 | 65.5 / 70.4 |

The least headroom at IABC max fell from 60.3 mV to 55.2 mV at ss_cold_low. It is the tails', whose target there is now the tool's 0.16 V against the hand sizing's 0.165 V. The lowest phase margin is 64.7 degrees at ff_hot_low. The tables below were measured on the hand sizing with 40 load fingers, before the tool existed.

### Schematic

`signoff sim signoff/vco.toml int_ac --schematic` and `int_op --schematic` at each corner, on the sizing of commit "Larger Miller capacitors for the common-mode loop", 2026-12-24.

| corner | f_int (MHz) | gain at 1 kHz (dB) | phase at 40 MHz (deg) | CM phase margin (deg) | CM error (mV) | headroom 40 MHz / IABC max (mV) |
|---|---|---|---|---|---|---|
| tt | 41.4 | 30.1 | +0.71 | 69.1 | 5.1 | 88.8 / 70.3 |
| ss_cold_low | 39.7 | 27.2 | +1.44 | 75.0 | 4.4 | 77.9 / 60.3 |
| ss_hot_low | 39.9 | 24.9 | +2.35 | 74.2 | 3.9 | 73.4 / 64.6 |
| ff_cold_high | 42.8 | 30.7 | +0.36 | 65.7 | 7.4 | 104.5 / 77.2 |
| ff_hot_low | 42.4 | 28.5 | +1.05 | 65.3 | 12.0 | 65.8 / 75.8 |

That sizing had 4.2 um integrating capacitors. The extracted figures below are for the final 2 um ones.

### Extracted

`signoff run signoff/vco.toml` on the extracted cells, commit "Integrating MIMs sized against the extracted node", 2026-12-24. drc, lvs and pex passed for gm_unit, node_load and the integrator.

| corner | f_int (MHz) | gain at 1 kHz (dB) | phase at 40 MHz (deg) | CM phase margin (deg) | CM error (mV) | headroom 40 MHz / IABC max (mV) |
|---|---|---|---|---|---|---|
| tt | 40.1 | 30.1 | +5.85 | 68.2 | 5.1 | 88.8 / 70.3 |
| ss_cold_low | 40.0 | 27.2 | +6.33 | 73.9 | 4.4 | 77.9 / 60.3 |
| ss_hot_low | 39.9 | 24.9 | +7.24 | 73.0 | 3.9 | 73.4 / 64.6 |
| ff_cold_high | 39.9 | 30.7 | +5.70 | 65.3 | 7.4 | 104.5 / 77.2 |
| ff_hot_low | 39.2 | 28.5 | +6.40 | 64.9 | 12.0 | 65.8 / 75.8 |

The cells measure 31.4 um by 95.6 um for the integrator (2933 um2), of which node_load takes 31.0 um by 56.6 um.

### Parasitic capacitance

The layout adds about 96 fF to each wire. node_load accounts for 58 fF of it (25 fF to G, 25 fF to VDD), the two wires couple by 19 fF, and the rest is the units and the routing. That extraction's OUTP and OUTN totals agreed within 0.2%. In the extraction of the commit that adds doc/loss_tracking.md they do not: node_load's own extraction puts 80.4 fF on OUTP and 68.3 fF on OUTN (39.1 against 29.5 fF to VDD and 32.2 against 29.0 fF to G), and the integrator's 144.5 against 132.8 fF. When the node_load layout changed was not traced. With the 4.2 um integrating capacitors sized on the schematic, the extracted integrator ran at 30.2 MHz at tt, so they were cut to 2 um. The node is therefore mostly device and wiring capacitance, well above the 25 to 40% that the architecture's capacitance budget assumed. The 25 fF from each wire to G acts as extra Miller capacitance. Smaller Miller capacitors (5.8 um) still gave only 58.7 degrees at the ff corners, so they stay at 6.8 um.

The extracted phase at 40 MHz leads the schematic by about 5 degrees. A one-off ngspice trial on the extracted tt deck of the run with the 4.2 um capacitors removed classes of extracted capacitors one at a time (its script was not kept). Taking out every capacitor on the gm_units' common-source nodes (s1 and s2) brought the lead from +5.45 to +1.06 degrees, and taking out only the 9 fF between each unit's s1 and s2 tracks brought it to +2.89. The wiring of the node itself moved it by less than 0.5 degree. In a doublet the two common sources swing against each other, so capacitance between them changes the unit's transconductance with frequency. Parting those tracks in the gm_unit layout, or shielding them, is the fix. It belongs with the excess-phase budget of the loop (DR17, DR22).

#### Met4 over the MIMs

Magic's technology for the kit gives the capm layer no shielding, so the met4 that covers each capm is counted as met4 over met3, and a capacitance that the MIM model already holds is added between the plates a second time. We do not change the sign-off's extraction. `nanoquad mim` computes the added part for each drawn MIM instead, so that the node can be read with and without it.

- The area term is the top plate's met4 over the capm times the met4-over-met3 overlap coefficient, 84.03 aF/um2.
- The fringe term takes each met4 edge over the capm at the met4-over-met3 fringe coefficient, 70.52 aF/um. Magic spreads it over the halo (8 um), so an edge whose met3 ends d um away couples the share (2/pi) atan(0.02 x 84.03 x d). The 0.02 is a constant of Magic itself, not of the kit.
- Both coefficients and the halo are read from the default style of the kit's Magic technology. The command fails when the file, a coefficient or an input cannot be read.
- The two nets of each MIM are those of the extracted netlist's device of the same size. The netlist holds no positions and the integrator's internal nets carry no labels, so two MIMs of one size are paired only when their added capacitance agrees within 0.01 fF, as that of a mirrored pair does. Otherwise the command fails.

On lone MIMs drawn by the layout primitives and extracted by `signoff extract`, the computed value met the extracted capacitance less the model's within 0.1 aF: 0.369 fF at 2 um, 4.080 fF at 6.8 um and 7.202 fF at 9 um. tests/test_mim.py repeats this at each size.

For the integrator we ran `signoff extract signoff/vco.toml integrator` and `signoff sim signoff/vco.toml int_ac --corner tt` on the earlier two-unit sizing. The node's figure is that of `nanoquad wiring`, and G's is its capacitance to every other net.

| MIM | plates | per MIM (fF) | area / fringe (fF) |
|---|---|---|---|
| integrating, 2 x 2 um, two | OUTP and OUTN | 0.394 | 0.205 / 0.189 |
| Miller, 6.8 x 6.8 um, two | OUTP or OUTN and G | 4.257 | 3.387 / 0.871 |

| figure at tt | extracted | without the added part |
|---|---|---|
| OUTP/OUTN wiring (fF) | 52.15 | 49.24 |
| G to every other net (fF) | 97.98 | 89.46 |
| f_int from the sizing's node of 182.23 fF (MHz) | 40.02 | 40.68 (+1.63%) |
| f_int of int_ac (MHz) | 39.96 | 40.62 (+1.66%) |
| common-mode phase margin of int_ac (deg) | 68.2 | 67.4 |

The command scales the sizing's f_int by C/(C - 2.92 fF), where C is the node capacitance that the sizing predicts for the extracted integrator and 2.92 fF is the added part in the node's figure. The Miller MIMs count a quarter each and the integrating pair whole. For the last two rows we took the added capacitance out of the extracted netlist's OUTP-OUTN, OUTP-G and OUTN-G capacitors by hand and ran the int_ac bench command on that copy.

`make mim` on the three-unit integrator of commit 4d70ad8 gives 0.40 fF on each integrating MIM, 4.26 fF on each Miller MIM and 0.69 to 0.70 fF on each phase MIM, 2.94 fF in the node's figure of 72.7 fF, so f_int at tt reads 1.1% low on this account (40.02 against 40.47 MHz from the sizing's node of 266.6 fF). The phase MIMs' share lies in the specification's common-source wiring, which comes from the same extraction.

### Misses

The DC gain misses 32 dB at every corner, and the phase at 40 MHz misses +/-0.5 degree at every corner. On the schematic both come from the node's loss. At tt the loads give 1.7 uS a wire and the two units about 1.2 uS. At ss_hot_low the loads give 4.6 uS, because at 1.08 V they sit close to vdsat, and the units alone would hold the gain near 31 dB. Longer loads help only at tt and ff_cold_high and cost more than twice the area and gate capacitance, which lowers the phase margin. With loss_trim the node's net conductance is chosen for the loop's quadrature error, with node B attached, not for this bench, which holds node B at the reference. The trim therefore over-cancels the loss here, and both rows still miss at some corners (doc/loss_tracking.md and signoff/pending).

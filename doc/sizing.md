# Sizing the integrators

`nanoquad size` reads a sizing specification and writes design/vco.sizing.toml, from which the netlists are rendered and the layouts drawn, and build/predictions/vco.json, which holds every predicted figure at each corner. With no argument it sizes the packaged VCO specification (nanoquad/data/vco.spec.toml, linked as specs/vco.toml). The corners are those of signoff/vco.limits.toml. Every device figure comes from the device tables (doc/tables.md), and the only simulations are short .ac runs of the gm_unit and the integrator at each corner for their phase at 40 MHz, on the schematic and on a model of the extracted unit, and of node A with node B attached for the quadrature error.

It sizes the gm_unit, node_load, loss_trim and the integrator. The loss tracking beyond loss_trim, gm3, gm4, the net excess, the limiter and the amplitude follow, and build:tool:sizing on signoff/pending says what waits.

## The specification

| section | holds |
|---|---|
| [oscillator] | 40 MHz, the amplitude design window (230 to 320 mVpp), 20 fF a pin, the supply and the IABC range (10 to 48 uA at the pin) |
| [budget.headroom] | the least common-mode window (50 mV), the headroom margin that every device keeps at a swing extreme (50 mV, the headroom rows' limit) and its guard (10 mV), and the tails' vdsat at IABC max (100 mV) |
| [budget.linearity] | HD3 at most 1% and Gm/gm within 3% at the top of the window, and the share of each that the design keeps in hand (a quarter) |
| [budget.tuning] | 40 MHz inside the IABC range with 10% to spare at each end, and the limits file's tuning ratio with the same 10% |
| [budget.loss] | the window of each node's net conductance, -4 to +4% of the integrator's gm, at every corner, both ends of the IABC range, balance and both ends of the amplitude window |
| [budget.quadrature] | theta_A - phi1 within +/-1.5 degrees at every corner's 40 MHz point, at balance and over the amplitude window |
| [budget.net_excess] | 2 to 4% of gm, read but not applied until gm3 and gm4 exist |
| [budget.current] | 300 uA, with the architecture's estimates for the parts not sized yet (104 uA) |
| [loss_trim] | the trim's device, its candidate input lengths (3 and 4 um), its small finger count and the most tail fingers it may take |
| [gm_unit], [node_load], [integrator] | device choices: finger widths and lengths, candidate ratios, the finger steps, the mirror ratio from IABC to a pair's tail (0.25), the common-mode amplifier and its Miller capacitors as measured in doc/integrator.md, and the least MIM side |
| [wiring] | what the layout adds, and the extraction it came from: the node's differential wiring (node_ff), the next integrator's input wiring that the node carries (input_ff), the gm_unit's common-source wiring by class, the common sources' drawn diffusion, and the unit's wiring from inputs to outputs |

A specification that misses a budget ends with `nanoquad size: budget NAME: ...` and the shortfall, and no sizing file is written.

## Design equations

The integrator is N gm_units on a floating capacitor. The unit's gm is the slope of i(OUTP) - i(OUTN), and the floating capacitor carries half of that difference, so the integrator's transconductance is N*gm/2 (DR23). Two integrators in a loop run at the frequency of equation (5) of "10 MHz CMOS OTA-C voltage-controlled quadrature oscillator" (Theory),

    f = sqrt(g1*g2/(C1*C2)) / (2*pi),   g = N*gm/2

and one integrator crosses unity gain at f_int = N*gm/(4*pi*C).

Every gm that the tool predicts is taken from the tuning law of equation (1) of "10 MHz CMOS OTA-C voltage-controlled quadrature oscillator" (Theory), gm = h_c(IABC)*sqrt(IABC). At each corner h_c = Gm/sqrt(IABC) is characterised from the tables at nine currents spaced evenly in log IABC over the range, and interpolated between them with a cubic spline in log IABC (DR20). The local exponent d(ln gm)/d(ln IABC) is reported beside h_c, because the input devices span weak to moderate inversion and the square law holds nowhere.

The node's differential capacitance C is the floating MIM pair plus half of each wire's capacitance to everything else.

- The units' drains and the loads are counted with cdd. The common-mode sense gate is counted with cgg less half of its cgs, because its source follows half of the wire's swing.
- The Miller capacitors and the 20 fF pin load are counted whole.
- The next integrator's gates are counted with cgd and cgb whole but cgs only in part. In a doublet the common source follows the big device's gate, so the big device's cgs sees a share 1 - k(R-1)/(R+1) of its gate swing and the small device's 1 + k(R-1)/(R+1), where R is the ratio and k = gm/(gm + gmb). Counting cgg whole would overstate the gates by about three quarters (85 fF a wire against 48 fF at tt).
- The MIM values come from the kit's cap_mim_m3_1 parameters at the corner's capacitor corner.
- Each wire also carries the next units' phase MIMs in the share 1 - k(R-1)/(R+1), as the big device's cgs.
- The extracted node adds the node's and the next integrator's input wiring. `nanoquad wiring INTEGRATOR GM_UNIT LOSS_TRIM` reads every [wiring] figure from the three extracted netlists, a node's figure being the coupling between its wires plus a quarter of their capacitance to every other net, and `make wiring` fails when one of them differs from the specification's by more than 15% (a class of the units' or the trim's common sources may also move by 0.1 fF).

The node's loss is half of each wire's conductance. The loads count their gds whole. A unit's drain conductance is mostly cancelled by its own pair, because the big and small drains of a pair swing apart and move the common source, so each wire sees N*s*((R+1) - k'(R-1)^2/(R+1)) fingers' gds, where s is the small device's finger count and k' is the share of the common source's current that the pair's own fingers take from the tail. For ratio 8 that is 7.1 fingers' worth of the 18 on the wire. The DC gain is g/G.

The excess phase phi of an integrator is the lag of its output current behind its input at 40 MHz, against 1 kHz, with its outputs held at the common-mode level by voltage sources. The tool renders the integrator from the sizing into build/size and runs that .ac at each corner, once on the schematic and once with a model of the extracted unit. The model is the rendered unit with the specification's common-source wiring in its six classes (to ground, between the sources, and to the gate and drain of the own pair's and of the other pair's big device), the sources' drawn diffusion shared by their fingers, and the wiring from the inputs to the outputs. The predicted phase of the integrator at 40 MHz is atan(G/(2*pi*40 MHz*C)) - phi, a lead positive. The unit's own phase is taken the same way, as the gm_ac bench measures it.

## How the tool sizes

1. **Tails.** The tail is the least count of rows of 8 fingers whose vdsat at the IABC-max current stays within 100 mV at every corner, which gives 32 fingers. Each corner's drain-source target is that vdsat, plus the fall of a pair's common source at a 160 mV input extreme (found from the predicted transfer), plus the margin and guard, rounded up to 5 mV.
2. **Ratio and density.** For each candidate ratio the tool checks the IABC-max point first and then scans the 40 MHz density upward, refined by bisection. At tt and ss_cold_low the unit must keep a quarter of both linearity budgets at the 40 MHz density and at the IABC-max density. The least such density is the linear floor of that ratio.
3. **Loads.** The loads are the least count, in steps of 4 fingers, that keeps the margin and guard over vdsat at the IABC-max current with the wire at the top of its swing, at every corner.
4. **The node floor.** With the floating MIM at its least side, the tt current that gives 40 MHz on the extracted node is the node's floor. The 40 MHz density is the larger of the two floors. The ratio with the least tt current is chosen, and the MIM grows only when linearity, not the node, sets the current.
5. **Unit count.** N starts at 1 and rises while 40 MHz is out of the IABC range, or within the tuning margin of its ends, at some corner, once with the least phase MIMs and again with the sized ones.
6. **40 MHz point.** At each corner the law gives the IABC for 40 MHz, rounded to 0.01 uA of tail current.
7. **Budgets.** The common-mode window, the common-mode amplifier's headroom at balance, the tuning range and the supply current are checked at every corner, at the 40 MHz point and at the ends of the range.
8. **Phase MIMs.** The extracted unit's phase at tt is simulated with MIMs of 1.5 and 2.5 um, and the side on a 0.05 um grid where the line through them crosses zero is chosen. The unit's phase with that side is then simulated at every corner, and a lead or lag past the phase budget (0.5 degree) at any corner is refused with budget phase. The 40 MHz points are found again with the chosen MIMs, because they load the driving node.
9. **Excess phase.** The .ac runs give phi and the unit's phase.
10. **loss_trim.** For each candidate input length the tail fingers are scanned from 2 upward. At each corner and at IABC min, the 40 MHz point and IABC max the tool takes the node's net conductance at balance and at 115 and 160 mV peak, and the error theta_A - phi1 that it leaves with node B's pull on node A. The trim that holds the quadrature budget at every 40 MHz point with the least error over the whole range is chosen, and the 40 MHz points are found again with it. A specification whose budget no trim holds is refused with budget quadrature, and one whose net conductance leaves the window anywhere with budget loss.
11. **Quadrature.** node A is run with gm1 driven and gm2 and node B attached, as the int_quad bench has them, on the extracted models of the unit and the trim with the node's wiring as floating capacitors. Its phase against an ideal integrator is theta_A - phi1 at balance, and node B's pull is that phase less the tool's own estimate from the node's conductance. The deck runs again at each new choice of trim until the choice stands, and each pass after the first scans the tail fingers, at both input lengths, only within RESCAN of the previous choice (nanoquad/loss.py), and its figure, moved by node A's change of conductance from balance to the fundamental, is held to the budget once more before the files are written.
12. **The layout's share of the node's conductance.** The node of int_ac (one integrator, the next one's inputs and the pin loads, its difference held at DC) is run at 40 MHz at each corner, once on the rendered cells and once on the extracted models with the node's wiring, and again at IABC min and IABC max at the law's frequency there. Each corner and view is one deck, whose bias sources are altered to each point's current before its .ac, so the models load once for the three points. The difference is what the layout adds to the node's conductance at the fundamental, and it is added to the tables' figure at every amplitude of that point. It comes from the wiring and drawn diffusion on the units' and the trim's common sources, which the tables do not see, and it runs from -0.63 to -0.72 uS at the 40 MHz points. The trim's model takes its tails' wiring in four classes (to ground, to the other tail, to the wire of its big devices' gates and to the wire they drain) and their drawn diffusion from the [wiring] figures, read from the extracted loss_trim by `nanoquad wiring`. Both decks run again at each new choice of trim, with the quadrature deck.
13. **Mismatch line.** At tt, the node's deck on the extracted models is run once for each group of fingers that share every net, with the group's vth0 raised and then lowered by one group sigma, and half the difference is that group's share of the net conductance's sigma; the shares add in quadrature. All the runs are one deck: each group's shift is a global parameter, stepped with `alterparam` and `reset` before each .ac, so the models load once for all of them. The kit's continuous models vary only vth0 under mismatch, by sw_mm_vth0 of the device over sqrt(W*L) for each finger (5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, read from the kit's models_global.spice), and the oxide term is commented out there. A group of n fingers moves by that over sqrt(n), and a shift of vth0 is applied as a source in series with the fingers' gates, the gate voltage that it costs. The benches' own replica fingers are groups too, because the Monte Carlo of a bench varies them. The next integrator's fingers move with the DUT's, since they share its cells, which only its inputs see. The line is reported, not budgeted (issue 18 budgets the net excess's).

loss_trim is a gm_unit variant on its own node: the gates and drains of both pairs sit on the node with each big device draining the opposite wire, so it adds a negative conductance of half its transconductance. Its tails are fingers of the units' tail on VBN. The tool takes its transfer from the tables at the units' level and tail gate, and its conductance at the fundamental from that transfer's describing function. The loads' conductance at the fundamental comes from their current against the wire's voltage at G's operating point, through the same describing function, since G holds still for a differential swing. The units' drains are taken at balance. The trim's gates and drains are added to the node's capacitance with the same share as the next integrator's gates, and its current to the loads' and the supply's.

The common-mode window is counted from the replica level (the input VGS over the tail target) up to the supply less the loads' vdsat and a wire's 80 mV swing. Because the replica level is where the common-mode loop puts the node, the window is also the loads' headroom at the top of the swing. The supply current is the units' tails and the common-mode amplifier's four branches of both integrators, plus the estimates of the specification for the parts not sized yet.

## The sized integrators

`nanoquad size` on the packaged specification at the commit that adds the layout's share (step 12) and the mismatch line (step 13) keeps every size below but the trim, which falls to 5 tail fingers a pair, because the layout's share moves every corner's net conductance by about -0.7 uS. The 40 MHz tail currents and the tuning margin move by at most 0.01 uA and 0.01 MHz. The net conductance window is -3.63 to +2.60% of gm and the quadrature error from the deck -1.13 to +0.83 degree at balance (-1.23 to +1.18 at 160 mV). The mismatch line at tt is 0.31 uS, 0.42% of gm, so the 3-sigma range is -4.41 to -1.91%; the bench's tail replica (0.20 uS) and the trim's tails (0.14 uS each) carry most of it. These figures are that run's build/predictions/vco.json and report; it took 5 minutes on eight cores.

Before that, at the commit that adds doc/loss_tracking.md, it kept ratio 8, 32 tail fingers, 52 load fingers of 4 um by 2 um, three units and 2.7 um phase MIMs, and adds a loss_trim of 3 um inputs and 6 tail fingers a pair on each node. The trim's gates and drains add about 19 fF to the node, so the 40 MHz tail currents rise to 7.02 uA at tt, 6.52 at ss_cold_low, 9.80 at ss_hot_low, 5.36 at ff_cold_high and 7.83 at ff_hot_low, and the tuning margin at ss_hot_low falls to 46.0 MHz at IABC max (2.0 MHz over the budget). The predicted supply is 189 uA at tt and 225 uA at ss_hot_low. The node's net conductance, its quadrature error and the trim's figures are in doc/loss_tracking.md. The run takes about 5 minutes on eight cores, most of it in the trim's scan.

At commit 4d70ad8 it chose ratio 8 with 2 small fingers, 32 tail fingers, 52 load fingers of 4 um by 2 um, 3 units per integrator, 2.7 um phase MIMs and a floating MIM of 2.05 um. One unit cannot reach 40 MHz at tt, and two reach only 43.3 MHz at IABC max at ss_hot_low once the next integrator's input wiring (31.1 fF) and the phase MIMs are in the node, inside the 10% tuning margin. The 40 MHz tail currents are 6.15 uA at tt, 5.76 at ss_cold_low, 8.57 at ss_hot_low, 4.70 at ff_cold_high and 6.82 at ff_hot_low. The predicted extracted unit's phase is -0.19 to +0.19 degree over the corners. The rest of this section describes the earlier two-unit sizing, made before the common sources were parted.

`nanoquad size` on the packaged specification, at the commit that adds this note, chose ratio 8 with 2 small fingers, 32 tail fingers, 36 load fingers of 4 um by 2 um, 2 units per integrator and the floating MIM at its least side of 2 um. One unit per integrator cannot reach 40 MHz at tt within the IABC range (10.7 to 37.0 MHz). The 40 MHz density at tt is 0.71 uA/um, set by the node's floor. Linearity alone would allow 0.66 uA/um.

| corner | IABC at 40 MHz (uA) | tail (uA) | h_c (uS/uA^0.5) | exponent | f at IABC min / max (MHz) | C schematic / extracted (fF) | loss (uS) | gain (dB) | phi (deg) | window at IABC max (mV) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25.38 | 6.35 | 9.09 | 0.78 | 18.6 / 64.1 | 130.0 / 182.2 | 1.39 | 30.4 | 1.05 | 225.0 | 156.4 |
| ss_cold_low | 24.15 | 6.04 | 10.07 | 0.80 | 19.2 / 66.8 | 144.8 / 197.0 | 2.12 | 27.4 | 1.00 | 75.3 | 153.8 |
| ss_hot_low | 36.09 | 9.02 | 8.25 | 0.73 | 14.4 / 48.8 | 145.1 / 197.3 | 2.71 | 25.3 | 0.84 | 65.6 | 178.5 |
| ff_cold_high | 19.06 | 4.77 | 9.77 | 0.84 | 23.0 / 82.8 | 117.5 / 169.7 | 1.22 | 30.9 | 1.30 | 376.4 | 143.4 |
| ff_hot_low | 27.73 | 6.93 | 8.18 | 0.80 | 17.0 / 60.3 | 119.1 / 171.3 | 1.53 | 29.0 | 1.08 | 128.7 | 161.3 |

The exponent falls from 0.86 to 0.89 at IABC min to 0.70 to 0.74 at IABC max. The supply column holds the two integrators (39 to 74 uA) and the 104 uA of estimates.

| budget | worst | margin |
|---|---|---|
| common-mode window | ss_hot_low at IABC max, 65.6 mV | 15.6 mV over 50 |
| loads' headroom at IABC max | ss_hot_low, 65.6 mV | 5.6 mV over 60 |
| tails' headroom at IABC max | ff_hot_low, 62.1 mV | 2.1 mV over 60 |
| common-mode amplifier's headroom at balance | ff_hot_low at 40 MHz, 68.7 mV (mirror diode) | 18.7 mV over 50 |
| linearity share kept | ss_cold_low at IABC max, 0.28 | 0.03 over 0.25 |
| f at IABC max | ss_hot_low, 48.8 MHz | 4.8 MHz over 44 |
| f at IABC min | ff_cold_high, 23.0 MHz | 13.4 MHz under 36.4 |
| supply current | ss_hot_low, 178.5 uA | 121.5 uA under 300 |

The parasitic share of the node is well above the 25 to 40% of the capacitance budget. The floating MIM pair is about 18 fF of 182 fF at tt. The Miller capacitors are MIM too, and together they make 37% of the extracted node. The node therefore follows the MIM corner less than the budget assumed, which the per-corner currents already carry.

## Against simulation

doc/sizing/checks.md is written by doc/sizing/checks.py from the predictions and `signoff sim` runs of int_ac and int_op, and tests/test_acceptance.py makes the same comparisons in CI.

- The integration frequency is within 10% at tt, ss_cold_low and ss_hot_low on both netlists. On the schematic the tool reads 5 to 6% low (56.1 against 59.6 MHz at tt), which is about 8 fF too much capacitance, and on the extracted cell it is within 1%.
- The phase at 40 MHz on the schematic is within 0.03 degree at tt and ff_cold_high. At ss_hot_low it misses by 0.26 degree (+3.41 against +3.67). On the extracted cell the tool reads about 5 degrees low at every corner, because the .ac run of the rendered integrator cannot see the capacitance on the units' common-source tracks (doc/integrator.md). Both are listed misses on signoff/pending.
- The DC gain at tt is 30.4 dB against 30.3 dB, so the loss is within 2%.
- ID and gm of every biased device are within 0.5% for the units' inputs and tails, the loads and the sense tails, and within 5% for the common-mode amplifier's sense devices and mirrors. The tool takes the sense pairs as balanced, while the bench's few millivolts of common-mode error part their currents by about 4%.
- The tails' headroom at IABC max is within 10 mV. The loads' headroom is within 10 mV at ss_hot_low and ff_hot_low. At ss_cold_low the bench keeps 86.6 mV where the tool predicts 75.3 mV, because the common-mode loop holds the outputs about 10 mV under VCM there, which the tool does not model. That is a listed miss.

The fast form of the acceptance test (tests/test_acceptance_fast.py) holds the tool's integration frequency against the int_ac runs recorded in tests/cases/integrator_acceptance.json, which `make cases` writes again after a change of sizing or layout. The tool faults two_pi_dropped and iabc_exponent of signoff/vco.toml are patches on nanoquad/vco.py that it must catch.

## Benchmark

benches/size_benchmark.py times `nanoquad size` with warm tables and two workers pinned to two cores. The sizing step of the two-core CI run at commit c983f4d took 177 s (doc/ci.md), against 385 s in the two-core run at fb0ad7e that the repair issue quotes.

A profile of `nanoquad size` with the sizing code of commit 602a3a6, on cores 0 and 1, with cProfile and every ngspice start logged, ran 450 s while other work loaded the machine. It started ngspice 158 times for 344 s of ngspice time, of which 60 were the layout's share, 56 the mismatch line, 15 the quadrature deck, 20 the excess phase and 7 the phase MIMs, and only 5 decks (the quadrature deck of the last coupling pass) were run twice with the same text and files. 233 s went to table lookups in Python, 128 s of them in the interpolator's call and its checks and 170 s under the solution of the pairs' common sources.

| change | what it does |
|---|---|
| spline called directly | a lookup calls the interpolator's spline after the table's own bounds check, and checks one point as floats; a scalar lookup fell from 105 to 30 us on one core |
| false position | each pair's common source is solved by false position with the Illinois halving in 16 steps in place of 48 bisections, within 2e-15 V of them at ss_hot_low |
| one deck per corner and view | the layout's share alters the bias sources to each point's current inside one deck, 20 decks in place of 60 |
| one mismatch deck | the groups' shifts are global parameters stepped with `alterparam` and `reset`, one deck in place of 56 |
| deck cache | a deck run again with the same text, start lines and included files is read back with the files it wrote (nanoquad.spice.cached), 5 decks |

After each change a run of `nanoquad size` on cores 0 and 1 wrote the same design/vco.sizing.toml and a build/predictions/vco.json equal byte for byte to that of 602a3a6. The last such run, before the deck cache found its hits, took 206 s while other work loaded the machine.

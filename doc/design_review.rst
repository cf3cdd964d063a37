Design review
=============

The plan was read against its requirements before design work, and a second set of cases came later from a reading of the plan and the specification. This table keeps each finding with its fix and the test or run that covers it. A test marked *present* exists in this repository and runs in CI. One marked *to be built* waits for the cell, bench or tool module that it needs, and its item is on signoff/pending.

The gm_unit figures quoted below come from the sweeps in benches/sweeps (``gm_unit_sweep.py``) and from the gm_dc and gm_op benches of ``signoff run signoff/vco.toml``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - DR1
     - At ss, -40 C, 1.08 V the input VGS and body effect leave a common-mode window of 80 mV at 40 MHz and 45 mV at a 90 MHz IABC max.
     - high
     - Tuning target 18 to 70 MHz at tt, input density capped at 1.5 uA/um at IABC max, tails and loads sized for saturation at IABC max, an isolated p-well if the window still falls below 50 mV. ``nanoquad size`` sets the tails' drain-source target at each corner, highest at the hot corners, because the kit's vdsat of a wide nfet_01v8_lvt tail is near 0.1 V at 125 C however wide it is drawn, and one pair's source falls by about 40 mV at a swing extreme.
     - gm_op bench: least vds - vdsat of every gm_unit device at both swing extremes, at the 40 MHz and IABC-max tail currents, at least 50 mV at the five corners, *present*. int_op bench: the same for every device of the integrator, node_load's loads and common-mode amplifier included, *present*. The loads are sized for it at ss_cold_low and ss_hot_low (doc/integrator.md). Tune bench and crossings run, *to be built*.
   * - DR2
     - A ratio-4 doublet has 4 to 7% third-harmonic current at 300 mVpp and its describing-function gm is 10% low, which breaks THD and the frequency prediction.
     - high
     - The doublet ratio is chosen from simulated DC transfer curves. ``nanoquad size`` chooses it with the least 40 MHz density from the table-predicted transfer at tt and ss_cold_low (doc/sizing.md), and takes ratio 8, whose extracted HD3 stays under half its row at every corner's 40 MHz density (doc/gm_unit.md). The tool will solve amplitude and frequency together from Gm(A) and N(A).
     - gm_dc bench: HD3 at 160 mV peak at most 1% and Gm(0.16 V)/gm at least 0.97 at the five corners, *present*. Sine-drive transient against the describing function, acceptance test, osc thd_pct, *to be built*.
   * - DR3
     - A fixed IREF makes E follow the xhrpoly sheet resistance, a 2:1 spread, and the amplitude spread reaches 3:1.
     - high
     - IREF is a reference voltage over the same resistor type, so E is a ratio. loss_trim and k3, k4 hold the net excess in a 2:1 window, and the switch current follows IABC.
     - The tool's E and amplitude at every corner, osc at ss_cold_low and ff_hot_low, *to be built*.
   * - DR4
     - The doublet's lowered gm leaves a unit gain near 44 and a loss angle of 1.3 degrees, and whole-unit trimming moves the error by 4 degrees a step.
     - medium
     - loss_trim cancels about 70% of node A's loss in fine steps, and the excess phase has its own budget line.
     - int_ac bench: gain at 1 kHz at least 32 dB and phase at 40 MHz within +/-0.5 degree of an ideal integrator, *present*. Both miss without loss_trim (25 to 31 dB, +0.4 to +2.4 degrees on the schematic) and stand on signoff/pending. osc phase_error_deg and the Monte Carlo row, *to be built*.
   * - DR5
     - The faults step repeated the osc search, push ran at every corner and the pnoise length was unset, so CI came to 66 to 70 minutes on two cores.
     - high
     - Command benches start from the tool's IABC, push runs at tt only, the pnoise record is fixed by its resolution bandwidth, the tool faults use the fast acceptance test, and ``.ci/run`` prints each step's wall time.
     - ``.ci/run`` step times, *present* for the gm_unit steps.
   * - DR6
     - With gm3 and gm4 swapped the loop dies, the search finds no frequency and the run is void, or settling passes against a near-zero final amplitude.
     - high
     - A dead loop is a measured result: amplitudes as measured, settle_us as the record length, search measures in may_fail.
     - Unit test on a decaying sine and the signoff faults check, *to be built*.
   * - DR7
     - If the search stops short, THD and supply current are judged away from 40 MHz.
     - medium
     - The own row f_osc_mhz from 39.6 to 40.4, and a search that does not converge fails the bench.
     - A copy with IABC 10% off, *to be built*.
   * - DR8
     - A mirror diode at 0.55 V against tails at 0.12 V gives 8 to 12% less current, and ratioed devices of other widths straddle model bins.
     - medium
     - The reference drain is held at the tails' VDS, every device is read at its own bias, ratioed devices are identical 0.5 um fingers, and the tables are swept at that width.
     - The gm_unit benches bias the tails from one tail finger whose drain is servoed to the tails' target, *present*. Table against a direct .op of 0.42, 0.5 and 1 um fingers (doc/tables.md), and a lookup at another finger width refused (tests/test_tables.py), *present*. The .op of the bias cell, *to be built*.
   * - DR9
     - G was fixed by IREF while gm3 - gm4 scales with IABC, so amplitude and loss angle moved over the tuning range unseen.
     - medium
     - The switch current is mirrored from IABC, and own tune rows cover both amplitudes and the phase error at both ends.
     - tune bench at the five corners, *to be built*.
   * - DR10
     - The sizing subtracted an extracted wiring figure that a build from source cannot have yet.
     - low
     - The wiring figure is a sizing input that names its extraction, and CI fails when the fresh extraction differs by more than 15%.
     - The wiring figure is ``[wiring] node_ff`` of specs/vco.toml with the extraction it came from. ``make wiring`` in CI compares the integrator's fresh extraction with it, *present*. The same for IP, IN, QP and QN, *to be built*.
   * - DR11
     - A quarter-width switch planted in the template leaves the drawn switch full width.
     - medium
     - Size faults are planted in design/vco.sizing.toml, which the renderer and the layout generator both read.
     - The layout generator reads its finger counts from the sizing file and a test changes one, *present*. The fault entries, *to be built*.
   * - DR12
     - One common-mode amplifier in every OTA gave four loops fighting over node B.
     - low
     - gm_unit carries no load. Each node has exactly one node_load.
     - gm_unit has no load device, and each node's one common-mode loop is in its node_load, whose phase margin the int_ac bench measures at the five corners, *present*. The current budget against osc idd_ua, *to be built*.
   * - DR13
     - A lock folder without a pending file might count as a locked, empty list.
     - no fault
     - None needed. The lock holds no pending file and the project keeps its own.
     - ``signoff run`` ends OPEN with the project's rows accepted, *present*.
   * - DR14
     - A -5% pushing step at the 1.08 V corners leaves the supply range.
     - low
     - Pushing is measured at 1.14 V and 1.26 V at tt only.
     - push bench, *to be built*.
   * - DR15
     - Doubling C2 moves the quadrature error by sqrt 2 to 2 from about 1 degree and raises the I amplitude by sqrt 2.
     - expected miss
     - None, because raising the nominal error to catch the fault would weaken the design.
     - The C2-doubled fault entries, one expected to be a listed miss, *to be built*.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R2.1
     - The quad Monte Carlo row reads only the phase of a short transient, so a sample whose mismatch has pushed the net excess below zero still passes while its kick decays.
     - high
     - The net-excess budget gets a mismatch line. quad runs past settling, and own 40-sample rows hold both amplitudes, so a sample that does not sustain oscillation fails.
     - build:row:quad_sustained, *to be built*.
   * - R2.2
     - The VCO has no port that passes its tuning current to a slaved filter, so the biquad would have nothing to mirror.
     - medium
     - A port that delivers a mirrored copy of IABC, with its ratio, compliance and EN-low state defined with the bias cell and loaded in every VCO bench.
     - build:port:tune_copy, *to be built*.
   * - R2.3
     - The quadrature error was defined as Q's phase against I's less 90 degrees. The correct circuit, with Q lagging, then reads -180 degrees and a circuit with Q crossed reads 0 and passes.
     - high
     - The error is I's phase against Q's, less 90 degrees, wrapped to +/-180 degrees, in ``nanoquad.measure``.
     - tests/test_measure.py holds a Q-lagging pair at 0, offsets of both signs and a Q-leading pair near 180, *present*. The osc bench, *to be built*.
   * - R2.4
     - A signed pushing slope of -30 MHz/V passes a row that has only a maximum.
     - medium
     - Pushing is the magnitude of the slope, in ``nanoquad.measure``.
     - tests/test_measure.py holds rising and falling frequencies just past 4 MHz/V, *present*. The push bench, *to be built*.

Findings of the integrator work
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - I3.1
     - The extracted integrator carries about 96 fF of wiring and device capacitance a wire, so integrating capacitors sized on the schematic ran it at 30.2 MHz at tt. The node is mostly parasitic capacitance, against the 25 to 40% of the capacitance budget.
     - medium
     - The integrating MIMs are sized against the extracted node (2 um halves). The tool must take the wiring figure from the extraction (DR10) and count node_load's share.
     - int_ac f_int at every corner on the extracted cell, *present*. ``nanoquad size`` counts node_load's devices and Miller capacitors in the node, and the CI wiring check holds the integrator's extraction to the specification's figure, *present*.
   * - I3.2
     - Capacitance on the gm_units' common-source nodes, 9 fF of it between each unit's s1 and s2 tracks, led the extracted unit's transconductance by 5.3 degrees at 40 MHz (-1.05 on the schematic, +4.22 extracted at tt) and the extracted integrator's phase by about 4 degrees.
     - medium
     - Each common source is wired over half a row only and crosses the cell once, so s1 to s2 fell from 9.05 to 0.79 fF. What is left (ground, drains, junctions) is set against a phase MIM from each common source to the gate of its pair's big device, which ``nanoquad size`` sizes (2.7 um) from the specification's extracted wiring classes so that the extracted unit's phase is near zero. The unit's extracted phase is -0.19 to +0.19 degree over the corners (doc/gm_unit.md).
     - gm_ac bench and the gm_unit_phase_40mhz_deg row, within +/-1 degree at the five corners, *present*. tests/test_acceptance.py holds the tool's unit phase within 0.2 degree of gm_ac at tt, ss_hot_low and ff_cold_high on both netlists, *present*. ``make wiring`` holds the common sources' classes to the specification's, *present*. benches/sweeps/integrator_breakdown.py prints what each class of extracted capacitor costs the integrator's phase.
   * - DR38
     - int_ac loaded each output with schematic gm_units, so the next integrator's extracted input wiring (17 fF between INP and INN in the first layout) was in neither the bench nor the tool, and a loop of two extracted integrators ran at 33 MHz where the bench read 40.
     - high
     - int_ac and int_op load each output with the next integrator itself, extracted when the DUT is. The specification gains the next integrator's input wiring (input_ff) read from the extraction, the tool adds it to the extracted node, and ``make wiring`` holds it within 15%. The gm_unit's input tracks were parted (INP, INN, INN, INP, 1.5 um apart), which took INP to INN from 8.4 to 4.1 fF a unit. With the wiring and the phase MIMs counted, two units no longer reach 40 MHz with the tuning margin at ss_hot_low (43.3 MHz at IABC max), so the tool sizes three.
     - tests/test_acceptance.py holds the tool's extracted f_int within 3% of the loaded int_ac at tt, ss_cold_low and ss_hot_low (1.1 to 1.7% in the run of doc/integrator.md), *present*. The loop benches, *to be built*.
   * - I7.1
     - The benches' tail replica is one 0.5 um by 0.5 um finger, and under mismatch the unit's gm has a sigma of 6.8 uS on 48 uS (14%). By hand, that finger alone has a vth sigma of about 11 mV (5.46 mV um over 0.5 um), which moves its current by about 15% at a gm/ID near 14, so most of the spread is likely the replica's. A bias cell that mirrors IABC from one finger would move every gm by as much.
     - medium
     - The bias cell builds its IABC reference from enough tail fingers that its mismatch fits the net-excess budget's mismatch line, and the tool counts it there.
     - The bias cell's .op against the tool (DR8) and the quad Monte Carlo rows, *to be built*.
   * - I7.2
     - Under mismatch the gm_unit's input-referred offset has a sigma of 8.2 mV, and its second-harmonic current at 160 mV is 0.43% on average and reached 1.05% in 20 samples. Through the loop impedance at twice the frequency (2/3 of that at the fundamental), that can exceed the 0.4% share of THD given to the gm_units at each node. A tail length of 0.15 um passes every gm_unit row, and neither figure parts it from 0.5 um in so short a run.
     - medium
     - The sizing tool carries the units' mismatch into the THD and amplitude estimates, and a cell row on the unit's matching gets a limit from that budget.
     - build:row:gm_unit_tail_length on signoff/pending. The osc and quad benches, *to be built*.
   * - I32.1
     - Two extracted integrators in a loop, powered up with no preset of G, stayed dead, the common modes swapping between the rails (ff_cold_high, tt after a power-down).
     - high
     - The EN scheme must avoid or leave it.
     - vco:spec:settle_us, *to be built*.

Findings of the review of the sizing chain
------------------------------------------

The rows below are those of the second review that the sizing of the integrators answers. The figures come from ``nanoquad size`` and tests/test_acceptance.py on the sizing of this commit (doc/sizing.md).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - DR17
     - A lag of phi in each integrator adds about gm*(phi1 + phi2) to the net excess, 1.75% of gm at 0.5 degree each, which lifts a sized 2 to 4% to 3.75 to 5.75% and the amplitude past 400 mVpp.
     - high
     - The tool takes each integrator's excess phase from a short .ac run of the rendered integrator with its outputs held, so that its output current is the units' own transconductance. With the phase MIMs the extracted model's lag is -0.19 to +0.22 degree over the corners, and the schematic's 2.3 to 2.7 degrees, because the schematic carries the MIMs without the wiring that they offset. The predicted phase at 40 MHz is the node's loss angle less that lag.
     - tests/test_acceptance.py holds the predicted phase within 0.2 degree of int_ac at tt, ss_hot_low and ff_cold_high, *present*. The tool now runs the unit and the integrator on the schematic and on a model of the extracted unit. On the schematic ff_cold_high passes, and tt and ss_hot_low miss by 0.23 and 0.51 degree. On the extracted cell all three miss by 0.28 to 0.35 degree, where they missed by about 5 (I3.2). The misses are listed on signoff/pending. The net excess that uses phi, *to be built*.
   * - DR20
     - If the tool reads Gm from the tables at every current, the exponent 0.5 appears only in a printed h_c column, and changing it to 1 leaves every prediction unchanged.
     - low
     - ``nanoquad.vco.TuningLaw`` characterises h_c(IABC) = Gm/sqrt(IABC) at nine currents across the IABC range at each corner, and every gm and frequency the tool predicts is h_c(IABC)*sqrt(IABC). The local exponent is reported beside h_c.
     - tests/test_sizing.py holds the law against the tables' gm at both ends of the range, *present*. The tool fault iabc_exponent in signoff/vco.toml changes the exponent to 1 and the fast acceptance test catches it, *present*.
   * - DR23
     - The gm_unit's gm is the slope of i(OUTP) - i(OUTN), and a floating capacitor carries half of that difference, so sizing C from omega = gm/C gives twice the capacitance and half the frequency.
     - high
     - The tool's integrator transconductance is N*gm/2 on the node's differential capacitance, in which a capacitance from a wire to ground counts half and the floating MIM pair counts whole.
     - tests/test_sizing.py holds the frequency of an ideal gm-C loop against a hand calculation. tests/test_acceptance.py holds the predicted integration frequency within 10% of int_ac at tt, ss_cold_low and ss_hot_low on the schematic and the extracted cell, *present*. The tool fault two_pi_dropped is caught by the fast acceptance test, *present*.

Findings of the review of the loss tracking
-------------------------------------------

The rows below are those of the review that the loss_trim and the tool's node figures answer. The figures come from ``nanoquad size`` and the extracted benches of this commit (doc/loss_tracking.md).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - DR18
     - A net excess sized without loss_trim moves by at least 1.6% of gm when the trim is added, and A/E by 25%.
     - medium
     - ``nanoquad size`` sizes loss_trim with the integrators, before any amplitude prediction, and its node figures carry the trim.
     - tests/test_sizing.py sizes the default specification with its [loss_trim], *present*. The amplitude prediction, *to be built*.
   * - DR22
     - The quadrature error from node A's loss alone left out gm1's excess phase and node B's pull on node A through gm2's gate-drain capacitance.
     - medium
     - The tool runs node A with gm1 driven and gm2 and node B attached (the deck of ``nanoquad.phase.quadrature``, on the extracted models of the unit and the trim and the node's wiring), takes node B's pull from it (+0.73 to +0.93 degree) while it chooses the trim, and adds node A's change of conductance from balance to the fundamental.
     - int_quad bench and the integrator_quadrature_deg row at the five corners, *present*; every corner holds it (-1.11 to +0.86 degrees). tests/test_acceptance.py holds the tool within 0.3 degree of int_quad (0.03 in the run of doc/loss_tracking.md), *present*. osc phase_error_deg, *to be built*.
   * - DR24
     - The two nodes' common-mode loops are coupled through the tails that each node's level sets.
     - medium
     - Both loops are checked together in the VCO benches with a common-mode step from EN.
     - *to be built* with the VCO benches.
   * - DR25
     - A bias loop without compensation oscillates in a transient, as the benches' gain-200 tail servo did.
     - medium
     - The loss_trim's tails sit on VBN and add no loop. The benches that run a transient (int_sine, int_en) put 1 pF on the servo's replica drain.
     - int_sine at tt and ss_hot_low, *present*. int_en and the integrator_en_settle_ns row at the five corners, *present*; the node's common-mode loop misses it (DR34). The EN transient of the bias cell, *to be built*.
   * - DR26
     - The node's loss moves over the corners and the IABC range (2.65 to 8.17% of g on this sizing), so no fixed net excess survives.
     - high
     - A loss_trim on each node, its conductance following IABC, sized for the least quadrature error. The measures of the architecture were tried in order (doc/loss_tracking.md): the common-mode reference at the present current gains nothing at IABC max and was not adopted; longer loads narrow the spread but need 9 um Miller capacitors and a fourth unit; a trim bias that follows the loads was studied and not built.
     - integrator_net_conductance_pct at the five corners, *present*; every corner holds it since the tool takes the layout's share of the node (-3.37% at ff_cold_high). The window of -3.63 to +2.60% is still too wide for the net-excess window, which waits for a tracking bias (build:measure:loss_bias_tracking).
   * - DR27
     - A DC replica servo is set by its offset current, not by the conductance it is to measure.
     - high
     - No servo is built. The same limit rules out a replica that senses the loads' gds with a small drain step (doc/loss_tracking.md).
     - Analysis in doc/loss_tracking.md, *present*.
   * - DR28
     - A servo that starts from zero at EN breaks settling at ss_hot_low.
     - high
     - No servo is built; the loss_trim biases with the units' tails as soon as VBN does.
     - The settling row of the osc bench, *to be built*.
   * - DR30
     - A replica of half a node leaves half of each node's loss.
     - high
     - No replica is built.
     - Not applicable to this design; a tracking bias (build:measure:loss_bias_tracking) must copy a whole node.
   * - DR31
     - A residual set by IABC does not follow gm.
     - medium
     - The trim is a gm_unit variant at the units' level and VBN, so its conductance follows the units' gm/ID, 4.36 to 4.90 uS over the corners at 40 MHz in the tool and 4.33 to 4.85 uS on trim_dc.
     - trim_dc bench and the loss_trim_g_ratio_160mv row, *present*.
   * - DR33
     - A simple cross-coupled pair in weak inversion keeps only half to two thirds of its conductance at 115 to 160 mV peak.
     - high
     - loss_trim is a ratio-8 doublet with 3 um inputs, and the tool takes every conductance on the node at the fundamental from the DC transfer's describing function. The extracted trim keeps 0.984 to 1.035 of its small-signal conductance at 160 mV.
     - loss_trim_g_ratio_160mv within 0.95 to 1.05 at the five corners, *present*. tests/test_acceptance.py holds the tool within 0.02 of trim_dc (0.001 in the run) and the node's conductance at 160 mV within 0.5% of gm of int_sine at tt and ss_hot_low (0.15 and 0.18 uS in the run), *present*.
   * - DR34
     - The common-mode amplifier runs on about 0.2 uA a branch and slews G at about 0.1 V/us, so its start from EN takes microseconds.
     - medium
     - The node_load is unchanged here. benches/sweeps/cm_amplifier_trade.md measured the trade: with the present loads more amplifier current costs phase margin at ff_cold_high, and with long loads only larger Miller capacitors hold it. G is to be held near its operating point while EN is low.
     - int_en and the integrator_en_settle_ns row (500 ns) at the five corners, *present*; the loop takes 0.9 to 2.5 us and has not settled inside the 3 us record at ss_cold_low and ff_hot_low, so the row is on signoff/pending until G is preset at EN; benches/sweeps/en_preset.py with an ideal switch brought every corner to 130 to 363 ns with a preset 50 to 100 mV above G's biased level. The EN-step transient of the bias cell, *to be built*.

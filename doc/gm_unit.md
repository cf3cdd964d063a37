# gm_unit

gm_unit is the transconductor from which every gm of the VCO is built. It is a multi-tanh doublet: two nfet_01v8_lvt differential pairs whose devices differ in width by a ratio of 8, offset in opposite directions and summed at the outputs, so that the third-order terms of the two pairs cancel near balance. Each pair has its own NMOS tail. The cell has no load, because each node of the loop has exactly one node_load, which holds its common-mode level.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, at the driving node's common-mode level |
| OUTP, OUTN | output | differential output current; a positive input pulls more current out of OUTN |
| VBN | input | gate of both tails |
| VSS | supply | tail sources, body and the P+ guard ring |

## Devices

Every device is a row of identical 0.5 um fingers, so that each device of a group sits in the same model bin.

| device | gate | drain | source | fingers | W x L (um) |
|---|---|---|---|---|---|
| xa1 | INP | OUTN | s1 | 16 | 0.5 x 1 |
| xb1 | INN | OUTP | s1 | 2 | 0.5 x 1 |
| xa2 | INP | OUTN | s2 | 2 | 0.5 x 1 |
| xb2 | INN | OUTP | s2 | 16 | 0.5 x 1 |
| xt1 | VBN | s1 | VSS | 32 | 0.5 x 0.5 |
| xt2 | VBN | s2 | VSS | 32 | 0.5 x 0.5 |
| xc1 | | top s1 | bottom INP | | MIM, 2.7 x 2.7 |
| xc2 | | top s2 | bottom INN | | MIM, 2.7 x 2.7 |

The sizes live in design/vco.sizing.toml, which both the netlist template and the layout generator read. `nanoquad size` chooses the ratio and the 40 MHz density from the table-predicted transfer (doc/sizing.md, steps 2 and 4), and benches/sweeps/gm_unit_sweep.md holds the schematic sweep of both. On the schematic of the hand sizing that the tool replaced, ratio 7 left HD3 at 0.88% and Gm(160 mV)/gm at 0.972 at two corners. Ratio 8 keeps both inside their rows at the sized 40 MHz densities of 0.60 to 1.09 uA/um (Results). The cost is about 7% less gm for the same current.

## Bias and the benches

The benches hold the unit as the loop will. The input and output common-mode level is set by a replica input finger at the pair's current density whose source sits at the tails' drain-source target, which is what node_load's reference is to do. The tail gate comes from one tail finger at the tail's density with its drain servoed to the same target, so the tails carry their current without the drain-voltage error of a plain diode mirror.

The target is not one number. At a swing extreme the common source of one pair falls by about 40 mV, and the kit's vdsat of a wide nfet_01v8_lvt tail grows from about 60 mV at -40 C to 95 mV at 125 C at the IABC-max current. `nanoquad size` therefore sets the target at each corner to that vdsat plus that fall, the headroom margin and its guard, rounded up to 5 mV ([gm_unit.tail_vds_v] in design/vco.sizing.toml, doc/sizing.md step 1). The hot corners also have the lowest thresholds, so the higher level there costs no common-mode window.

The 40 MHz tail current at each corner is the one at which the integrator reaches 40 MHz on that corner's extracted node ([gm_unit.tail_ua_40mhz], doc/sizing.md step 6). The IABC-max current is 12 uA a pair at every corner, 1.33 uA/um.

## Results

The figures below are the gm_dc and gm_op benches of `signoff run signoff/vco.toml` in `.ci/run` on a clean clone of commit 3dc386d, restricted to two cores, 2026-12-25, on the extracted layout of the sizing in design/vco.sizing.toml.

| corner | gm (uS) | Gm(160 mV)/gm | HD3 at 160 mV (%) | headroom at 40 MHz (mV) | headroom at IABC max (mV) |
|---|---|---|---|---|---|
| tt | 49.5 | 1.012 | 0.23 | 77.4 | 62.9 |
| ss_cold_low | 52.5 | 1.016 | 0.11 | 79.2 | 63.0 |
| ss_hot_low | 52.6 | 0.984 | 0.41 | 69.2 | 62.7 |
| ff_cold_high | 47.0 | 1.042 | 0.15 | 83.2 | 62.8 |
| ff_hot_low | 47.3 | 1.008 | 0.20 | 75.1 | 62.4 |

Headroom is the least of |vds| - |vdsat| over every device at the four combinations of a +/-160 mV input and a +/-160 mV output. In every case the least margin was a tail finger. Gm(A)/gm above 1 means that the doublet is slightly expansive at 160 mV, which the tool's describing-function solution will carry into the amplitude and frequency.

## Phase at 40 MHz

In a ratio-8 doublet each pair's common source follows the gate of its big device, so a capacitance from a common source to ground draws a current through the big devices in the same sense as gm, and the unit's transconductance leads by about wC/gm. The lead enters the quadrature error as node A's loss angle does. A capacitance from a common source to the gate of its own pair's big device works the other way, because it feeds the source from the gate that it follows. Each common source therefore carries a phase MIM to that gate (xc1, xc2), and `nanoquad size` sizes it against the extracted wiring of the common sources so that the extracted unit's phase at 40 MHz is near zero (doc/sizing.md).

The gm_ac bench holds the outputs at AC ground, drives the inputs differentially at the 40 MHz tail current, and gives the phase of the output current at 40 MHz less that at 1 kHz. benches/gm_unit_ac_post.py refuses a phase more than 45 degrees from DC, a sign of crossed outputs. The row gm_unit_phase_40mhz_deg holds it within +/-1 degree at the five corners on the extracted cell.

The figures below are from `signoff sim signoff/vco.toml gm_ac` at each corner, on the layout and on the schematic, at commit 4d70ad8 (2.7 um phase MIMs). The tool's figures are those of build/predictions/vco.json from the same sizing.

| corner | extracted (deg) | tool, extracted (deg) | schematic (deg) | tool, schematic (deg) |
|---|---|---|---|---|
| tt | +0.01 | +0.02 | -2.48 | -2.48 |
| ss_cold_low | -0.19 | -0.19 | -2.61 | -2.61 |
| ss_hot_low | +0.03 | +0.03 | -2.43 | -2.43 |
| ff_cold_high | -0.08 | -0.08 | -2.56 | -2.56 |
| ff_hot_low | +0.19 | +0.19 | -2.32 | -2.32 |

The schematic lags, because it carries the MIMs without the wiring that they offset. Before the layout below, with no phase MIMs, the unit read -1.05 degrees on the schematic and +4.22 degrees extracted at tt.

The extracted common sources, each the mean of s1 and s2 as `nanoquad wiring` reads them, changed as follows. Ground is VSS and VBN together, and own gate includes the 0.69 fF that Magic adds over each phase MIM's plates (doc/integrator.md).

| class | first layout (fF) | parted sources and phase MIMs (fF) |
|---|---|---|
| between s1 and s2 | 9.05 | 0.79 |
| ground | 7.17 | 6.19 |
| own pair's big gate | 0.63 | 1.71 |
| other pair's big gate | 0.28 | 0.42 |
| own pair's big drain | 2.72 | 2.81 |
| other pair's big drain | 2.33 | 2.17 |

## Layout

The cell measures 32.0 um by 15.0 um (481 um2) inside one P+ guard ring tied to VSS. The two input rows hold the four input devices common-centroid, the second row being the first turned by 180 degrees, with pair one on the left of row one and pair two on its right. Each tail row holds half of each tail, xt1 on one side and xt2 on the other, with VSS strips at the ends of every diffusion to keep the common sources' junctions small. Every row ends in a dummy whose gate, source and drain are all on VSS, which LVS drops.

Each channel between an input row and its tail row holds three met2 tracks: OUTP, OUTN and one source track, whose left half is one common source and whose right half the other. A common source is therefore wired over half a row only and never runs beside the other. Because row two is row one turned, each common source lies on the left in one channel and on the right in the other, and a met3 link with one met4 jog crosses the cell once to join them. The phase MIMs sit either side of the centre, the INP one rising from its track over row one and the INN one between the INN tracks, so that neither plate lies over the other input's track. The input tracks run INP, INN, INN, INP from the top, 1.5 um apart where INP meets INN, because their coupling loads the driving node whole.

OUTP and OUTN are routed as mirror images. INP and INN are labelled on met2, OUTP, OUTN and VBN on met3, and VSS on the ring's met1.

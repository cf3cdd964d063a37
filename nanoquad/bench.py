import argparse
import hashlib
import os
from pathlib import Path

from . import render, spice

SWING_V = 0.16  # peak differential swing of a node at 320 mVpp, the top of the amplitude design window
SERVO_S = 0.1   # transconductance of the current servos that hold a node's difference at DC
PIN_FF = 20     # each output pin's load, the gate of a small buffer plus its wire
NAMES = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
STAMP = "sizing.sha256"  # written into each run folder, so a reader can tell which sizing the run simulated


def environment(bench):
    """The corner, header, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench} bench: {', '.join(missing)} not set; signoff runs this bench")
    return {name[8:].lower(): os.environ[name] for name in NAMES}


def bias_currents(unit, current_ua):
    """Currents of the replica input finger and the replica tail finger, in A, for a pair's tail current."""
    width = unit["finger_w_um"]
    pair_width = (unit["ratio"] + 1) * unit["small_fingers"] * width
    return current_ua * 1e-6 * width / pair_width, current_ua * 1e-6 / unit["tail_fingers"]


def bias(unit, corner, current_ua, level="cm", gate="vbn"):
    """Bench bias: a common-mode replica at node level (cm) and a servoed tail replica on node gate (vbn),
    both at the unit's own densities."""
    width = unit["finger_w_um"]
    replica, tail_finger = bias_currents(unit, current_ua)
    finger = f"sky130_fd_pr__{unit['device']} w={width} l={unit['input_l_um']}"
    tail = f"sky130_fd_pr__{unit['tail_device']} w={width} l={unit['tail_l_um']}"
    return f"""
* BIAS
* The common-mode level is that of a replica input finger at the pair's current density
* with its source at the tails' drain-source target. The tail gate comes from one tail
* finger at the tail's density whose drain is servoed to the same target, so the tails
* carry their current without the drain-voltage error of a plain diode mirror.
vtarget target 0 {unit['tail_vds_v'][corner]}
ireplica vdd {level} {replica:.6e}
xreplica {level} {level} target 0 {finger}
itail vdd tail_drain {tail_finger:.6e}
xtail tail_drain {gate} 0 0 {tail}
eservo {gate} 0 tail_drain target 200
"""


def opened_loop(pin_ff):
    """Node A driven by gm1 from source vd, with gm2 and node B attached as the loop has them: gm2 takes
    node A (ip, in) and drives node B (qp, qn), and a third integrator stands for gm1's inputs on node B,
    crossed, with its outputs held at the reference. Each pin carries pin_ff."""
    return f"""
* DRIVE
* gm1's inputs sit at node B's own common-mode level, filtered so that it holds at DC only.
ehalf half 0 qp 0 0.5
ecm cmout half qn 0 0.5
rcm cmout level 1g
ccm level 0 1
vd vd 0 dc 0 ac 1
einp inp level vd 0 0.5
einn inn level vd 0 -0.5

* LOOP
xgm1 inp inn ip in cm vbn vdd 0 integrator
xgm2 ip in qp qn cm vbn vdd 0 integrator
ehold hold 0 cm 0 1
xinputs qn qp hold hold cm vbn vdd 0 integrator
cloadip ip 0 {pin_ff:g}f
cloadin in 0 {pin_ff:g}f
cloadqp qp 0 {pin_ff:g}f
cloadqn qn 0 {pin_ff:g}f
"""


def loaded_node(pin_ff):
    """One integrator's node as int_ac measures it: the DUT's inputs held at its output's common-mode level,
    its outputs loaded by the next integrator's inputs and pin_ff a pin, and sources that a deck switches
    on with alter: vd (input difference), iy (current into the node) and vcmac (in the reference)."""
    return f"""
* REFERENCE
* The replica feeds VCM through a zero source, which carries the common-mode loop's test signal.
vcmac vcm cm dc 0 ac 0

* DRIVE
* The inputs sit at the output's own common-mode level, filtered so that it holds at DC only.
ehalf half 0 outp 0 0.5
ecm cmout half outn 0 0.5
rcm cmout level 1g
ccm level 0 1
vd vd 0 dc 0 ac 0
iy outn outp dc 0 ac 0
einp inp level vd 0 0.5
einn inn level vd 0 -0.5
xdut inp inn outp outn vcm vbn vdd 0 integrator

* LOAD
* The next integrator, as extracted when the DUT is, loads the node with its inputs and their wiring.
* Its outputs are held at the reference, and each pin carries its load.
ehold hold 0 cm 0 1
xnext outp outn hold hold vcm vbn vdd 0 integrator
cloadp outp 0 {pin_ff:g}f
cloadn outn 0 {pin_ff:g}f
"""


def balance(node_p, node_n, name):
    """A servo that holds a node's difference at zero at DC only. With its loss_trim a node's net
    conductance may be negative, and an open node would then latch on its offset."""
    return f"""* BALANCE
* A current servo holds the difference of {node_p} and {node_n} at zero, through a filter that leaves every
* analysed frequency alone.
e{name}_sense {name}_sense 0 {node_p} {node_n} 1
r{name}_filter {name}_sense {name}_filtered 1g
c{name}_filter {name}_filtered 0 1
g{name} {node_p} {node_n} {name}_filtered 0 {SERVO_S}
"""


def currents(unit, corner, bench="the"):
    """The pair's tail current at the 40 MHz point and at IABC max for this corner, in uA."""
    for table in ("tail_ua_40mhz", "tail_ua_max"):
        if corner not in unit[table]:
            raise SystemExit(f"{bench} bench: the sizing file has no tail current for corner {corner}")
    return {"40mhz": unit["tail_ua_40mhz"][corner], "max": unit["tail_ua_max"][corner]}


def swing_extremes(unit, corner, output_source):
    """Control lines that list every device at the four swing extremes, at both currents of the corner.

    The input difference is source vd and the output difference is output_source; the
    listings go to op_40mhz_N.txt and op_max_N.txt, as benches/headroom_post.py reads them."""
    lines = []
    for group, current in currents(unit, corner).items():
        replica, tail_finger = bias_currents(unit, current)
        lines.append(f"alter ireplica dc = {replica:.6e}")
        lines.append(f"alter itail dc = {tail_finger:.6e}")
        extremes = [(vin, vout) for vin in (SWING_V, -SWING_V) for vout in (SWING_V, -SWING_V)]
        for number, (vin, vout) in enumerate(extremes, 1):
            lines += [f"alter vd dc = {vin}", f"alter {output_source} dc = {vout}", "op",
                      f"show m : vgs vds vdsat id > op_{group}_{number}.txt"]
    return "\n".join(lines)


def sizing_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def main(name, decks, argv=None):
    """A command bench: decks maps each analysis to a deck maker taking (sizing, corner, paths)."""
    parser = argparse.ArgumentParser()
    parser.add_argument("analysis", choices=tuple(decks))
    parser.add_argument("--sizing", default="design/vco.sizing.toml")
    arguments = parser.parse_args(argv)
    paths = environment(name)
    sizing = render.load(arguments.sizing)
    corner = paths["corner"]
    currents(sizing["gm_unit"], corner, name)
    Path(paths["dir"], STAMP).write_text(sizing_digest(arguments.sizing) + "\n")
    deck = decks[arguments.analysis](sizing, corner, paths)
    try:
        spice.run(deck, paths["dir"], f"{name}_{arguments.analysis}")
    except spice.SpiceError as error:
        raise SystemExit(f"{name} bench: {error}") from None

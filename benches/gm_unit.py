import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nanoquad import render, spice  # noqa: E402

SWING_V = 0.16  # peak differential swing of a node at 320 mVpp, the top of the amplitude design window


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"gm_unit bench: {', '.join(missing)} not set; signoff runs this bench")
    return {name[8:].lower(): os.environ[name] for name in names}


def bias_currents(unit, current_ua):
    """Currents of the replica input finger and the replica tail finger, in A, for a pair's tail current."""
    width = unit["finger_w_um"]
    pair_width = (unit["ratio"] + 1) * unit["small_fingers"] * width
    return current_ua * 1e-6 * width / pair_width, current_ua * 1e-6 / unit["tail_fingers"]


def bias(unit, corner, current_ua):
    """Bench bias: a common-mode replica and a servoed tail replica, both at the unit's own densities."""
    width = unit["finger_w_um"]
    replica, tail_finger = bias_currents(unit, current_ua)
    finger = f"sky130_fd_pr__{unit['device']} w={width} l={unit['input_l_um']}"
    tail = f"sky130_fd_pr__{unit['tail_device']} w={width} l={unit['tail_l_um']}"
    return f"""
* BIAS
* The input common-mode level is that of a replica input finger at the pair's current
* density with its source at the tails' drain-source target, as node_load's reference
* will set it. The tail gate comes from one tail finger at the tail's density whose
* drain is servoed to the same target, so the tails carry their current without the
* drain-voltage error of a plain diode mirror.
vtarget target 0 {unit['tail_vds_v'][corner]}
ireplica vdd cm {replica:.6e}
xreplica cm cm target 0 {finger}
itail vdd tail_drain {tail_finger:.6e}
xtail tail_drain vbn 0 0 {tail}
eservo vbn 0 tail_drain target 200
"""


def drive():
    return """
* DRIVE AND OUTPUT HOLD
vd vd 0 0
vo vo 0 0
ebuffer level 0 cm 0 1
einp inp level vd 0 0.5
einn inn level vd 0 -0.5
eoutp outp_hold level vo 0 0.5
eoutn outn_hold level vo 0 -0.5
vop outp outp_hold 0
von outn outn_hold 0
xdut inp inn outp outn vbn 0 gm_unit
"""


def deck_dc(unit, corner, paths):
    current = unit["tail_ua_40mhz"][corner]
    return f"""* gm_unit DC transfer at the 40 MHz tail current, corner {corner}
.include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{bias(unit, corner, current)}
{drive()}
.control
dc vd -0.25 0.25 0.002
let idiff = i(vop) - i(von)
wrdata gm_unit_dc.txt idiff
.endc
.end
"""


def deck_op(unit, corner, paths):
    lines = []
    for group, table in (("40mhz", "tail_ua_40mhz"), ("max", "tail_ua_max")):
        replica, tail_finger = bias_currents(unit, unit[table][corner])
        lines.append(f"alter ireplica dc = {replica:.6e}")
        lines.append(f"alter itail dc = {tail_finger:.6e}")
        extremes = [(vin, vout) for vin in (SWING_V, -SWING_V) for vout in (SWING_V, -SWING_V)]
        for number, (vin, vout) in enumerate(extremes, 1):
            lines += [f"alter vd dc = {vin}", f"alter vo dc = {vout}", "op",
                      f"show m : vgs vds vdsat id > op_{group}_{number}.txt"]
    control = "\n".join(lines)
    return f"""* gm_unit operating points at both swing extremes, corner {corner}
.include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{bias(unit, corner, unit['tail_ua_40mhz'][corner])}
{drive()}
.control
{control}
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("analysis", choices=("dc", "op"))
    parser.add_argument("--sizing", default="design/vco.sizing.toml")
    arguments = parser.parse_args(argv)
    paths = environment()
    unit = render.load(arguments.sizing)["gm_unit"]
    corner = paths["corner"]
    if corner not in unit["tail_ua_40mhz"]:
        raise SystemExit(f"gm_unit bench: the sizing file has no tail current for corner {corner}")
    deck = (deck_dc if arguments.analysis == "dc" else deck_op)(unit, corner, paths)
    try:
        spice.run(deck, paths["dir"], f"gm_unit_{arguments.analysis}")
    except spice.SpiceError as error:
        raise SystemExit(f"gm_unit bench: {error}") from None


if __name__ == "__main__":
    main()

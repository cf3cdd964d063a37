from nanoquad import bench
from nanoquad.bench import bias


def drive():
    return """
* DRIVE AND OUTPUT HOLD
vd vd 0 dc 0 ac 1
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


def deck_transfer(unit, corner, paths, title, analysis, listing):
    """The unit at the 40 MHz tail current with its outputs held, one analysis, i(OUTP) - i(OUTN) to listing."""
    current = unit["tail_ua_40mhz"][corner]
    return f"""* gm_unit {title} at the 40 MHz tail current, corner {corner}
.include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{bias(unit, corner, current)}
{drive()}
.control
{analysis}
let idiff = i(vop) - i(von)
wrdata {listing} idiff
.endc
.end
"""


def deck_dc(unit, corner, paths):
    return deck_transfer(unit, corner, paths, "DC transfer", "dc vd -0.25 0.25 0.002", "gm_unit_dc.txt")


def deck_ac(unit, corner, paths):
    return deck_transfer(unit, corner, paths, "small-signal transconductance", "ac dec 50 1k 1g", "gm_unit_ac.txt")


def deck_op(unit, corner, paths):
    control = bench.swing_extremes(unit, corner, "vo")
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
    bench.main("gm_unit", {"dc": lambda sizing, corner, paths: deck_dc(sizing["gm_unit"], corner, paths),
                           "ac": lambda sizing, corner, paths: deck_ac(sizing["gm_unit"], corner, paths),
                           "op": lambda sizing, corner, paths: deck_op(sizing["gm_unit"], corner, paths)}, argv)


if __name__ == "__main__":
    main()

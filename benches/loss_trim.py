from nanoquad import bench
from nanoquad.bench import bias


def deck_dc(sizing, corner, paths):
    """loss_trim on a node held at the units' level, at the 40 MHz tail current, swept differentially."""
    unit = sizing["gm_unit"]
    current = unit["tail_ua_40mhz"][corner]
    return f"""* loss_trim DC transfer at the 40 MHz tail current, corner {corner}
.include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{bias(unit, corner, current)}
* HELD NODE
vd vd 0 dc 0
ebuffer level 0 cm 0 1
eoutp outp_hold level vd 0 0.5
eoutn outn_hold level vd 0 -0.5
vop outp outp_hold 0
von outn outn_hold 0
xdut outp outn vbn 0 loss_trim
.control
dc vd -0.25 0.25 0.002
let idiff = i(vop) - i(von)
wrdata loss_trim_dc.txt idiff
.endc
.end
"""


def main(argv=None):
    bench.main("loss_trim", {"dc": deck_dc}, argv)


if __name__ == "__main__":
    main()

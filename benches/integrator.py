from nanoquad import bench
from nanoquad.bench import bias

LOAD_FF = 20  # per output pin, the gate of a small buffer plus its wire
SERVO_S = 0.1  # transconductance of the current servo that holds the output difference at DC
OPEN_OHM = 1e15
DAMP_OHM = 1e5  # 10 uS across the node, several times any net conductance it has


def body(sizing, corner, current, paths):
    unit = sizing["gm_unit"]
    return f""".include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{bias(unit, corner, current)}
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
cloadp outp 0 {LOAD_FF}f
cloadn outn 0 {LOAD_FF}f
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


def deck_ac(sizing, corner, paths):
    current = sizing["gm_unit"]["tail_ua_40mhz"][corner]
    return f"""* integrator small-signal response at the 40 MHz tail current, corner {corner}
{body(sizing, corner, current, paths)}
{balance("outp", "outn", "hold_out")}
* A floating resistor carries no common-mode current. It damps the differential mode while the
* common-mode loop is measured, because under mismatch a node with a negative net conductance
* mixes its runaway differential mode into the common-mode response.
rdamp outp outn {OPEN_OHM:g}
.control
op
show m : vgs vds vdsat id gm > integrator_devices.txt
alter vd acmag = 1
let output_p = v(outp)
let output_n = v(outn)
let reference = v(vcm)
print output_p output_n reference > integrator_op.txt
ac dec 50 1 10g
let gain = v(outp) - v(outn)
wrdata integrator_diff.txt gain
alter vd acmag = 0
alter vcmac acmag = 1
alter rdamp = {DAMP_OHM:g}
ac dec 50 1 10g
let follow = (v(outp) + v(outn)) / 2 / v(vcm)
wrdata integrator_cm.txt follow
alter rdamp = {OPEN_OHM:g}
alter vcmac acmag = 0
alter iy acmag = 1
ac lin 3 39.9meg 40.1meg
let admittance = 1 / (v(outp) - v(outn))
wrdata integrator_node.txt admittance
.endc
.end
"""


def deck_op(sizing, corner, paths):
    unit = sizing["gm_unit"]
    control = bench.swing_extremes(unit, corner, "vtarget_out")
    return f"""* integrator operating points at both swing extremes, corner {corner}
{body(sizing, corner, unit['tail_ua_40mhz'][corner], paths)}
* HOLD
* A current servo between the outputs holds their difference where a capacitor current would in the loop.
vtarget_out held 0 0
bservo outn outp i = {SERVO_S}*(v(held) - (v(outp) - v(outn)))
.control
{control}
.endc
.end
"""


SINE_V = 0.16     # peak differential, the top of the amplitude window
SINE_HZ = 40e6
SINE_PERIODS = 12
SINE_STEPS = 200  # per period


def deck_sine(sizing, corner, paths):
    """The node driven differentially by a 40 MHz sine at 160 mV peak, its common mode left to the loop."""
    unit = sizing["gm_unit"]
    period = 1 / SINE_HZ
    return f"""* node conductance at the fundamental, 160 mV peak at 40 MHz, corner {corner}
{body(sizing, corner, unit['tail_ua_40mhz'][corner], paths)}
vdrive outp outn dc 0 sin(0 {SINE_V} {SINE_HZ:g})
* The tail servo rings through the tail finger's gate-drain capacitance in a transient without this
ctail tail_drain 0 1p
.control
tran {period / SINE_STEPS:.6g} {SINE_PERIODS * period:.6g} 0 {period / SINE_STEPS:.6g}
let drive = v(outp) - v(outn)
let current = i(vdrive)
wrdata integrator_sine.txt drive current
.endc
.end
"""


def deck_quad(sizing, corner, paths):
    """Node A driven by gm1 from the source, with gm2 and node B attached, as the loop has them."""
    unit = sizing["gm_unit"]
    return f"""* node A with node B attached, at the 40 MHz tail current, corner {corner}
.include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{bias(unit, corner, unit['tail_ua_40mhz'][corner])}
{bench.opened_loop(LOAD_FF)}
{balance("ip", "in", "hold_a")}
{balance("qp", "qn", "hold_b")}
.control
ac lin 3 39.9meg 40.1meg
let node_a = v(ip) - v(in)
wrdata integrator_quad.txt node_a
.endc
.end
"""


def main(argv=None):
    bench.main("integrator", {"ac": deck_ac, "op": deck_op, "quad": deck_quad, "sine": deck_sine}, argv)


if __name__ == "__main__":
    main()

from nanoquad import bench
from nanoquad.bench import bias

OPEN_OHM = 1e15
DAMP_OHM = 1e5  # 10 uS across the node, several times any net conductance it has


def body(sizing, corner, current, paths):
    unit = sizing["gm_unit"]
    return f""".include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{bias(unit, corner, current)}{bench.loaded_node(bench.PIN_FF)}"""


def deck_ac(sizing, corner, paths):
    current = sizing["gm_unit"]["tail_ua_40mhz"][corner]
    return f"""* integrator small-signal response at the 40 MHz tail current, corner {corner}
{body(sizing, corner, current, paths)}
{bench.balance("outp", "outn", "hold_out")}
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
bservo outn outp i = {bench.SERVO_S}*(v(held) - (v(outp) - v(outn)))
.control
{control}
.endc
.end
"""


SINE_V = 0.16     # peak differential, the top of the amplitude window
SINE_HZ = 40e6
SINE_PERIODS = 12
SINE_STEPS = 25   # per period, chosen in doc/loss_tracking.md (Transient steps)


def deck_sine(sizing, corner, paths):
    """The node driven differentially by a 40 MHz sine at 160 mV peak, its common mode left to the loop."""
    unit = sizing["gm_unit"]
    period = 1 / SINE_HZ
    return f"""* node conductance at the fundamental, 160 mV peak at 40 MHz, corner {corner}
{body(sizing, corner, unit['tail_ua_40mhz'][corner], paths)}
vdrive outp outn dc 0 sin(0 {SINE_V} {SINE_HZ:g})
* The tail servo rings through the tail finger's gate-drain capacitance in a transient without this
ctail tail_drain 0 1p
.options klu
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
{bench.opened_loop(bench.PIN_FF)}
{bench.balance("ip", "in", "hold_a")}
{bench.balance("qp", "qn", "hold_b")}
.control
ac lin 3 39.9meg 40.1meg
let node_a = v(ip) - v(in)
wrdata integrator_quad.txt node_a
.endc
.end
"""


EN_NS = 20       # EN rises here, over EN_RISE_NS
EN_RISE_NS = 10
EN_RECORD_NS = 3000
EN_STEP_NS = 10  # largest step of the transient, chosen in doc/loss_tracking.md (Transient steps)


def deck_en(sizing, corner, paths):
    """The node from EN: the bias that the bias cell will gate follows EN up from zero, and the node's
    common-mode loop brings the outputs to the reference."""
    unit = sizing["gm_unit"]
    held = bias(unit, corner, unit["tail_ua_40mhz"][corner], level="cm_on", gate="vbn_on")
    return f"""* integrator from EN at the 40 MHz tail current, corner {corner}
.include "{paths['header']}"
.include "{paths['netlist']}"
vdd vdd 0 {{vdd}}
{held}
* The tail servo rings through the tail finger's gate-drain capacitance in a transient without this
ctail tail_drain 0 1p

* ENABLE
* EN rises at {EN_NS} ns; the tails' gate and the reference come up with it from zero.
ven en 0 pwl(0 0 {EN_NS}n 0 {EN_NS + EN_RISE_NS}n 1)
bvbn vbn 0 v = v(vbn_on) * v(en)
bcm cm 0 v = v(cm_on) * v(en)

* NODE
* The inputs sit at the reference, the next integrator's inputs load the node, and a current servo
* holds the outputs' difference at zero as the loop's other node would.
vcmac vcm cm dc 0
vinp inp cm dc 0
vinn inn cm dc 0
xdut inp inn outp outn vcm vbn vdd 0 integrator
ehold hold 0 cm 0 1
xnext outp outn hold hold vcm vbn vdd 0 integrator
cloadp outp 0 {bench.PIN_FF}f
cloadn outn 0 {bench.PIN_FF}f
bservo outn outp i = {bench.SERVO_S} * (0 - (v(outp) - v(outn)))
.options klu
.control
tran {EN_STEP_NS}n {EN_RECORD_NS}n 0 {EN_STEP_NS}n
let common = (v(outp) + v(outn)) / 2
let reference = v(cm)
wrdata integrator_en.txt common reference
.endc
.end
"""


def main(argv=None):
    bench.main("integrator", {"ac": deck_ac, "op": deck_op, "quad": deck_quad, "sine": deck_sine, "en": deck_en},
               argv)


if __name__ == "__main__":
    main()

import math
import sys

from nanoquad import measure
from nanoquad.spice import SpiceError, signoff_folder, values

AT_HZ = 40e6


def main():
    folder = signoff_folder()
    frequency, (gain,) = measure.read_ac(folder / "integrator_diff.txt")
    cm_frequency, (follow,) = measure.read_ac(folder / "integrator_cm.txt")
    node_frequency, (admittance,) = measure.read_ac(folder / "integrator_node.txt")
    listing = folder / "integrator_op.txt"
    if not listing.is_file():
        raise SpiceError(f"{listing}: the operating point was not written")
    level = values(listing.read_text(), ["output_p", "output_n", "reference"], str(listing))

    integration = measure.integration_frequency(frequency, gain)
    low = measure.dc_gain(frequency, gain)
    phase = measure.integrator_phase_error(frequency, gain, AT_HZ)
    loop = measure.follower_loop_gain(follow)
    margin = measure.phase_margin(cm_frequency, loop)
    crossover = measure.integration_frequency(cm_frequency, loop)
    error = (level["output_p"] + level["output_n"]) / 2 - level["reference"]
    conductance, capacitance = measure.node_admittance(node_frequency, admittance, AT_HZ)

    # Every figure is computed before any is printed, so a failed run prints none.
    print(f"f_int_mhz = {integration / 1e6:.6g}")
    print(f"dc_gain_db = {20 * math.log10(low):.6g}")
    print(f"phase_40mhz_deg = {phase:.6g}")
    print(f"cm_pm_deg = {margin:.6g}")
    print(f"cm_error_mv = {abs(error) * 1e3:.6g}")
    print(f"net_conductance_us = {conductance * 1e6:.6g}")
    print(f"node_capacitance_ff = {capacitance * 1e15:.6g}")
    print(f"net_conductance_pct = {100 * conductance / (2 * math.pi * AT_HZ * capacitance):.6g}")
    print(f"* common-mode loop crosses 1 at {crossover / 1e6:.4g} MHz; output common mode {error * 1e3:+.3g} mV from VCM")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"integrator_ac_post: {error}", file=sys.stderr)
        sys.exit(1)

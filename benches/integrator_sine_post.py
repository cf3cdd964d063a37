import sys

import numpy as np

from nanoquad import measure
from nanoquad.spice import SpiceError, signoff_folder, table

AT_HZ = 40e6
MEASURED_PERIODS = 8  # the last ones, after the common mode has settled


def main():
    data = table(signoff_folder() / "integrator_sine.txt", 4)
    time, drive, current = data[:, 0], data[:, 1], data[:, 3]
    if not np.array_equal(time, data[:, 2]):
        raise measure.MeasureError("the two vectors' time columns differ")
    figures = measure.in_phase_conductance(time, drive, current, AT_HZ, MEASURED_PERIODS)
    # i(vdrive) flows from OUTP through the source to OUTN, so a lossy node makes it negative
    conductance, capacitance = -figures[0], -figures[1]
    print(f"net_conductance_160mv_us = {conductance * 1e6:.6g}")
    print(f"net_conductance_160mv_pct = {100 * conductance / (2 * np.pi * AT_HZ * capacitance):.6g}")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"integrator_sine_post: {error}", file=sys.stderr)
        sys.exit(1)

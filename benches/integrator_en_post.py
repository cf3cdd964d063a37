import sys

import numpy as np

from nanoquad import measure
from nanoquad.spice import SpiceError, signoff_folder, table

EN_S = 20e-9          # where EN rises in the deck (benches/integrator.py)
TOLERANCE_V = 0.005   # settled: the outputs' common mode within 5 mV of its final value
FINAL_S = 300e-9      # the final value is the mean over the record's last 300 ns,
FLAT_V = 0.001        # over which the common mode may move by at most 1 mV


def main():
    data = table(signoff_folder() / "integrator_en.txt", 4)
    time, common = data[:, 0], data[:, 1]
    if not np.array_equal(time, data[:, 2]):
        raise measure.MeasureError("the two vectors' time columns differ")
    settle = measure.settling_time(time, common, EN_S, TOLERANCE_V, FINAL_S, FLAT_V)
    final = float(np.mean(common[time >= time[-1] - FINAL_S]) - np.mean(data[time >= time[-1] - FINAL_S, 3]))
    print(f"en_settle_ns = {settle * 1e9:.6g}")
    print(f"en_cm_error_mv = {final * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"integrator_en_post: {error}", file=sys.stderr)
        sys.exit(1)

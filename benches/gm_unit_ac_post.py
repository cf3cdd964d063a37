import sys

from nanoquad import measure
from nanoquad.spice import SpiceError, signoff_folder

AT_HZ = 40e6


def main():
    frequency, (current,) = measure.read_ac(signoff_folder() / "gm_unit_ac.txt")
    phase = measure.transconductance_phase(frequency, current, AT_HZ)
    gm = abs(current[0])
    print(f"phase_40mhz_deg = {phase:.6g}")
    print(f"* gm {gm * 1e6:.4g} uS at {frequency[0]:.4g} Hz")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"gm_unit_ac_post: {error}", file=sys.stderr)
        sys.exit(1)

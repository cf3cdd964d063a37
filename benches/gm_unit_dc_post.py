import sys

from nanoquad import measure
from nanoquad.spice import SpiceError, signoff_folder, table

DRIVE = 0.16  # V peak differential


def main():
    curve = table(signoff_folder() / "gm_unit_dc.txt", 2)
    # The sign of the output current is the bench's convention, so gm is printed as a magnitude
    for name, value in measure.transfer_figures(curve[:, 0], curve[:, 1], DRIVE).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"gm_unit_dc_post: {error}", file=sys.stderr)
        sys.exit(1)

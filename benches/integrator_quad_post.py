import sys

from nanoquad import measure
from nanoquad.spice import SpiceError, signoff_folder

AT_HZ = 40e6


def main():
    frequency, (node,) = measure.read_ac(signoff_folder() / "integrator_quad.txt")
    # Node A's phase against the ideal integrator is theta_A - phi1, the loop's quadrature error
    print(f"quadrature_deg = {measure.integrator_phase_error(frequency, node, AT_HZ):.6g}")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"integrator_quad_post: {error}", file=sys.stderr)
        sys.exit(1)

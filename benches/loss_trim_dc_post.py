import sys

from nanoquad import measure
from nanoquad.spice import SpiceError, signoff_folder, table

AMPLITUDES = (0.115, 0.16)  # V peak differential, the ends of the amplitude window


def main():
    curve = table(signoff_folder() / "loss_trim_dc.txt", 2)
    voltage, current = curve[:, 0], curve[:, 1]
    gm = measure.balance_gm(voltage, current)
    if gm == 0:
        raise measure.MeasureError("the curve is flat at balance")
    # i(vop) - i(von) is the current the trim draws from OUTN less OUTP. A negative conductance draws
    # more from the lower wire, so its slope is positive
    if gm < 0:
        raise measure.MeasureError(f"the trim's slope at balance is {gm * 1e6:.4g} uS, a positive conductance")
    ratios = {round(amplitude * 1e3): measure.describing_gm(voltage, current, amplitude) / gm
              for amplitude in AMPLITUDES}
    print(f"conductance_us = {-gm / 2 * 1e6:.6g}")
    for millivolts, ratio in ratios.items():
        print(f"g_ratio_{millivolts}mv = {ratio:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, measure.MeasureError) as error:
        print(f"loss_trim_dc_post: {error}", file=sys.stderr)
        sys.exit(1)

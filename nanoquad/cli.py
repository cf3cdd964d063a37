import argparse
import sys

from . import render, tables, units


def report(predictions):
    lines = ["corner         gm (uS)  Gm(160 mV)/gm  HD3 (%)  tail at 40 MHz (uA): sizing  tables",
             "-------------  -------  -------------  -------  ---------------------------------"]
    for corner, figures in predictions.items():
        lines.append(f"{corner:<13}  {figures['gm_us']:7.2f}  {figures['gm_ratio']:13.4f}  {figures['hd3_pct']:7.3f}"
                     f"  {figures['tail_ua_given']:28.2f}  {figures['tail_ua_40mhz']:6.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanoquad", description="Sizing of OTA-C cells on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    rendering = commands.add_parser("render", help="write the sized netlists from their templates")
    rendering.add_argument("--sizing", default="design/vco.sizing.toml")
    rendering.add_argument("--cells", default="cells")
    sweeping = commands.add_parser("tables", help="sweep the device tables that are missing or stale")
    sweeping.add_argument("--limits", default=str(tables.LIMITS), help="corners are read from this limits file")
    sweeping.add_argument("--folder", default=str(tables.FOLDER))
    sweeping.add_argument("--workers", type=int, default=None, help="parallel ngspice runs, at most the cores")
    sweeping.add_argument("--device", action="append", help="one device only (may be repeated)")
    sweeping.add_argument("--corner", action="append", help="one corner only (may be repeated)")
    sweeping.add_argument("--rebuild", action="store_true", help="sweep again even when a table is fresh")
    predicting = commands.add_parser("predict", help="the gm_unit's figures at every corner from the tables")
    predicting.add_argument("--sizing", default="design/vco.sizing.toml")
    predicting.add_argument("--limits", default=str(tables.LIMITS))
    predicting.add_argument("--folder", default=str(tables.FOLDER))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "render":
            for path in render.render_all(arguments.sizing, arguments.cells):
                print(f"wrote {path}")
        elif arguments.command == "tables":
            tables.build(arguments.limits, arguments.device, arguments.corner, arguments.folder,
                         arguments.workers, arguments.rebuild)
        elif arguments.command == "predict":
            sizing = render.load(arguments.sizing)
            print(report(units.predict_gm_unit(sizing, arguments.limits, arguments.folder)))
    except (render.SizingError, tables.TableError, units.PredictionError) as error:
        print(f"nanoquad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

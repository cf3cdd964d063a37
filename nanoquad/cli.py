import argparse
import sys
from pathlib import Path

from . import mim, render, spec, spice, tables, units, vco, wiring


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
    sizing = commands.add_parser("size", help="size the integrators from a specification and predict them")
    sizing.add_argument("--spec", default=None, help="a specification file; the packaged VCO specification if not given")
    sizing.add_argument("--limits", default=None, help="corners are read from this limits file, not the specification's")
    sizing.add_argument("--folder", default=str(tables.FOLDER))
    sizing.add_argument("--sizing", default="design/vco.sizing.toml", help="the sizing file to write")
    sizing.add_argument("--predictions", default="build/predictions/vco.json")
    sizing.add_argument("--runs", default="build/size", help="run folder of the excess-phase simulations")
    sizing.add_argument("--workers", type=int, default=None, help="parallel ngspice runs, at most the cores")
    reading = commands.add_parser("wiring", help="the wiring figures of an extraction, against the specification's")
    reading.add_argument("netlist", help="the extracted integrator")
    reading.add_argument("unit", help="the extracted gm_unit")
    reading.add_argument("trim", help="the extracted loss_trim")
    reading.add_argument("--check", action="store_true",
                         help="fail when a figure differs from the specification's by more than 15%%")
    reading.add_argument("--spec", default=None)
    capacitors = commands.add_parser("mim", help="the capacitance that Magic adds between the plates of each drawn MIM")
    capacitors.add_argument("gds")
    capacitors.add_argument("netlist", help="the cell's netlist extracted from that GDS")
    capacitors.add_argument("--cell", default=None, help="the cell in the GDS; its only top cell if not given")
    capacitors.add_argument("--nodes", default="OUTP,OUTN", help="the differential node's two wires")
    capacitors.add_argument("--gate", default="xl_g", help="the common-mode amplifier's G as the netlist names it")
    capacitors.add_argument("--predictions", default="build/predictions/vco.json")
    capacitors.add_argument("--corner", default="tt")
    capacitors.add_argument("--technology", default=None, help="Magic technology file; the kit's under $PDK_ROOT if not given")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "render":
            for path in render.render_all(arguments.sizing, arguments.cells):
                print(f"wrote {path}")
        elif arguments.command == "tables":
            tables.build(arguments.limits, arguments.device, arguments.corner, arguments.folder,
                         arguments.workers, arguments.rebuild)
        elif arguments.command == "size":
            specification = spec.load(arguments.spec)
            with spice.cached() as decks:
                sized, predictions, text = vco.size(specification, arguments.limits, arguments.folder, arguments.runs,
                                                    arguments.workers)
            print(f"{decks.hits} deck(s) already run were read back instead of simulated again")
            render.check(sized, arguments.sizing)
            vco.write(sized, predictions, specification, arguments.sizing, arguments.predictions)
            print(text)
            print(f"wrote {arguments.sizing} and {arguments.predictions}")
        elif arguments.command == "wiring":
            texts = []
            for path in (Path(arguments.netlist), Path(arguments.unit), Path(arguments.trim)):
                if not path.is_file():
                    raise units.PredictionError(f"{path}: no such netlist")
                texts.append(path.read_text())
            found = wiring.figures(*texts, arguments.netlist, arguments.unit, arguments.trim)
            specification = spec.load(arguments.spec)
            lines, failed = wiring.compare(found, specification["wiring"])
            print(f"wiring of {arguments.netlist}, {arguments.unit} and {arguments.trim}, against the specification's "
                  f"({specification['wiring']['source']}):")
            print("\n".join(lines))
            if arguments.check and failed:
                print(f"nanoquad: {', '.join(failed)} differ by more than {wiring.TOLERANCE:.0%}; set them in "
                      f"[wiring] of {specification['path']} and size again", file=sys.stderr)
                return 1
        elif arguments.command == "mim":
            plus, minus = arguments.nodes.split(",")
            report = mim.check(arguments.gds, arguments.netlist, arguments.cell, plus, minus, arguments.gate,
                               arguments.predictions, arguments.corner, arguments.technology)
            print(mim.text(report, plus, minus, arguments.gate, arguments.corner))
    except units.SizingRefused as error:
        print(f"nanoquad size: {error}; no sizing written", file=sys.stderr)
        return 1
    except (render.SizingError, tables.TableError, units.PredictionError, spec.SpecError, spice.SpiceError,
            mim.MimError) as error:
        print(f"nanoquad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

from . import render


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nanoquad", description="Sizing of OTA-C cells on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    rendering = commands.add_parser("render", help="write the sized netlists from their templates")
    rendering.add_argument("--sizing", default="design/vco.sizing.toml")
    rendering.add_argument("--cells", default="cells")
    arguments = parser.parse_args(argv)

    if arguments.command == "render":
        try:
            for path in render.render_all(arguments.sizing, arguments.cells):
                print(f"wrote {path}")
        except render.SizingError as error:
            print(f"nanoquad: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

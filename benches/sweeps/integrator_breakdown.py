import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nanoquad import measure, spice  # noqa: E402
from nanoquad.wiring import capacitors  # noqa: E402

AT_HZ = 40e6
WIRES = {"OUTP", "OUTN"}


def sources(text):
    """The units' common sources: drains of the tail fingers (gate VBN, source VSS) outside node_load."""
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "xX" and fields[2] == "VBN" and fields[3] == "VSS":
            if not fields[1].startswith("xl_") and fields[1] != "VSS":
                found.add(fields[1])
    if not found:
        raise SystemExit("integrator_breakdown: no common source found in the extracted cells")
    return found


def classes(text):
    common = sources(text)
    return {
        "common sources": lambda ends: bool(ends & common),
        "node wiring to other nets": lambda ends: bool(ends & WIRES) and ends != WIRES,
        "coupling between the wires": lambda ends: ends == WIRES,
        "every extracted capacitor": lambda ends: True,
    }


def phase(folder, cells, name):
    run = folder / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir()
    (run / "cells.spice").write_text(cells)
    deck = (folder / "integrator_ac.sp").read_text().replace(str(folder / "cells.spice"), str(run / "cells.spice"))
    deck = deck.replace(str(folder / "header.spice"), str(folder / "header.spice"))
    spice.run(deck, run, "integrator_ac")
    frequency, (gain,) = measure.read_ac(run / "integrator_diff.txt")
    return measure.integrator_phase_error(frequency, gain, AT_HZ), measure.integration_frequency(frequency, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase cost of each class of extracted capacitor in the loaded "
                                                 "integrator. Each class is removed from every integrator in the "
                                                 "bench, the DUT and the next one that loads it, and int_ac's deck "
                                                 "is run again.")
    parser.add_argument("out", help="the --out folder of a signoff sim run of int_ac")
    parser.add_argument("corner")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out) / "spec" / "int_ac" / arguments.corner
    if not (folder / "integrator_ac.sp").is_file():
        raise SystemExit(f"integrator_breakdown: {folder} holds no int_ac deck")
    text = (folder / "cells.spice").read_text()
    capacitors(text, str(folder / "cells.spice"))

    base, base_frequency = phase(folder, text, "as_extracted")
    print(f"{'removed':<30} {'phase (deg)':>12} {'cost (deg)':>11} {'f_int (MHz)':>12}")
    print(f"{'nothing':<30} {base:+12.3f} {'':>11} {base_frequency / 1e6:12.2f}")
    for number, (name, chosen) in enumerate(classes(text).items()):
        kept = []
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0][0] in "cC" and len(fields) >= 4 and chosen({fields[1], fields[2]}):
                continue
            kept.append(line)
        value, frequency = phase(folder, "\n".join(kept) + "\n", f"without_{number}")
        print(f"{name:<30} {value:+12.3f} {base - value:+11.3f} {frequency / 1e6:12.2f}")


if __name__ == "__main__":
    main()

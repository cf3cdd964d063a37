import argparse
import dataclasses
import resource
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from nanoquad import spice, tables

DEVICE = "nfet_01v8_lvt"
CORNER = "tt"


def one_deck(kit, grid, conditions, folder):
    path = tables.sweep(kit, grid, CORNER, conditions, folder)
    return tables.read(path, tables.key(kit, grid, CORNER, conditions)).arrays


def per_point(kit, grid, conditions, folder):
    shape = (len(grid.lengths), len(grid.vsb), len(grid.vds), len(grid.vgs))
    arrays = {name: np.empty(shape) for name in tables.STORED}
    for index, length in enumerate(grid.lengths):
        for step, vsb in enumerate(grid.vsb):
            point = dataclasses.replace(grid, lengths=(length,), vsb=(vsb,))
            deck = tables.sweep_deck(kit, point, CORNER, conditions["process"], conditions["temp"])
            run_folder = Path(folder) / f"l{index}_vsb{step}"
            spice.run(deck, run_folder, "sweep")
            found = tables.parse_sweep(run_folder / "sweep.raw", point)
            (run_folder / "sweep.raw").unlink()
            for name in tables.STORED:
                arrays[name][index, step] = found[name][0, 0]
    return arrays


def difference(table, points):
    # The table is stored as float32, so the per-point figures are rounded the same way before they are compared
    points = points.astype(np.float32).astype(float)
    scale = np.maximum(np.abs(table), np.abs(points))
    relative = np.abs(table - points) / np.where(scale > 0, scale, 1.0)
    return float(relative.max())


def watch(peak, stop):
    # The kernel hands a child the parent's peak RSS when it is spawned, so ru_maxrss of the children
    # is never below this process's own peak. Each ngspice's own peak is read from VmHWM instead.
    while not stop.wait(0.05):
        for children in Path("/proc/self/task").glob("*/children"):
            for pid in children.read_text().split():
                try:
                    status = Path(f"/proc/{pid}/status").read_text()
                except OSError:
                    continue
                fields = dict(line.split(":", 1) for line in status.splitlines() if ":" in line)
                if fields.get("Name", "").strip() == "ngspice" and "VmHWM" in fields:
                    peak[0] = max(peak[0], int(fields["VmHWM"].split()[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the device table sweep against one ngspice run per point.")
    parser.add_argument("--limits", default=str(tables.LIMITS))
    parser.add_argument("--folder", help="scratch folder (default: a fresh folder under /tmp)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or tempfile.mkdtemp(prefix="tables_benchmark_"))
    folder.mkdir(parents=True, exist_ok=True)

    kit, conditions = tables.corners(args.limits)
    grid = tables.grids()[DEVICE]
    conditions = conditions[CORNER]
    swept = dataclasses.replace(grid, lengths=tables.swept_lengths(kit, conditions["process"], grid))
    count = len(swept.lengths) * len(grid.vsb)
    print(f"{DEVICE} at {CORNER}: {len(swept.lengths)} lengths x {len(grid.vsb)} VSB = {count} fingers, "
          f"{len(grid.vds)} x {len(grid.vgs)} DC points each, scratch in {folder}")

    # ONE DECK
    start = time.monotonic()
    table = one_deck(kit, grid, conditions, folder / "one_deck")
    together = time.monotonic() - start
    print(f"one deck, one ngspice run:         {together:7.1f} s")

    # ONE RUN PER POINT
    start = time.monotonic()
    points = per_point(kit, swept, conditions, folder / "per_point")
    apart = time.monotonic() - start
    print(f"{count} decks, one ngspice run each: {apart:7.1f} s (in sequence)")
    print(f"ratio: {apart / together:.1f}")

    # AGREEMENT
    print(f"max relative difference of id: {difference(table['id'], points['id']):.3g}")
    worst = max(tables.STORED, key=lambda name: difference(table[name], points[name]))
    print(f"largest over all stored figures: {difference(table[worst], points[worst]):.3g} ({worst})")

    # ALL TABLES
    peak, stop = [0], threading.Event()
    watcher = threading.Thread(target=watch, args=(peak, stop), daemon=True)
    watcher.start()
    start = time.monotonic()
    paths = tables.build(args.limits, folder=folder / "all", workers=2, rebuild=True,
                         log=lambda line: print("  " + line))
    print(f"{len(paths)} tables with 2 workers: {time.monotonic() - start:.1f} s")
    stop.set()
    watcher.join()

    # PEAK MEMORY
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"peak RSS of this Python process, whole run: {own:.0f} MiB")
    print(f"largest ru_maxrss of a child, whole run: {children:.0f} MiB (includes the RSS inherited from Python)")
    print(f"largest VmHWM of one ngspice during the build: {peak[0] / 1024:.0f} MiB (at most two ran at once)")


if __name__ == "__main__":
    main()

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
REPEATS = 2  # each ngspice variant of the profile runs this often and the least time counts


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
            spice.run(deck, run_folder, "sweep", rawfile="sweep.raw", allocator=spice.fast_allocator())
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


# PROFILE OF ONE TABLE

def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def timed_run(deck, folder, rawfile, allocator):
    """The least CPU time of the ngspice runs of one deck, in s."""
    least = None
    for _ in range(REPEATS):
        before = child_seconds()
        spice.run(deck, folder, "sweep", rawfile=rawfile, allocator=allocator)
        spent = child_seconds() - before
        least = spent if least is None else min(least, spent)
        (Path(folder) / "sweep.raw").unlink(missing_ok=True)
    return least


def variants(kit, grid, conditions):
    """The table's deck and the decks that leave out one part of it, or build it the way before FORMAT 4."""
    deck = tables.sweep_deck(kit, grid, CORNER, conditions["process"], conditions["temp"])
    lines = deck.splitlines()
    short = tables.fet_library(kit, conditions["process"], (grid.model,))
    whole = spice.model_library(kit, conditions["process"])
    saves = [line for line in lines if line.startswith(".save ")]
    analysis = next(line for line in lines if line.startswith(".dc "))
    bare = [line for line in lines if line not in saves]
    every = [f"@m.{name.split()[0]}.msky130_fd_pr__{grid.model}[{figure}]"
             for name in lines if name.startswith("x") for figure in tables.SAVED]
    control = [line for line in bare if line not in (analysis, ".end")] + [".control"]
    control += ["save v(g) v(d) " + " ".join(every[start:start + 16]) if start == 0 else
                "save " + " ".join(every[start:start + 16]) for start in range(0, len(every), 16)]
    control += [analysis[1:], "write sweep.raw", ".endc", ".end"]
    return {
        "library, whole section": (f"* load\n{whole}\nvg g 0 1\nrg g 0 1k\n.op\n.end\n", None),
        "library, short": (f"* load\n{short}\nvg g 0 1\nrg g 0 1k\n.op\n.end\n", None),
        "sweep, no device vectors": ("\n".join(bare[:-2] + [".save v(g) v(d)"] + bare[-2:]) + "\n", "sweep.raw"),
        "sweep and vectors, rawfile as it runs": (deck, "sweep.raw"),
        "as before: whole section, every vector in memory, written at the end":
            ("\n".join(control).replace(short, whole) + "\n", None),
    }


def profile(kit, grid, conditions, folder):
    swept = dataclasses.replace(grid, lengths=tables.swept_lengths(kit, conditions["process"], grid))
    print(f"profile of one table, {DEVICE} at {CORNER}, ngspice CPU time (user and system), "
          f"least of {REPEATS} runs:")
    print(f"  {'deck':70s} {'C library malloc':>17s} {'jemalloc':>9s}")
    for name, (deck, rawfile) in variants(kit, swept, conditions).items():
        plain = timed_run(deck, folder / "profile", rawfile, None)
        fast = timed_run(deck, folder / "profile", rawfile, spice.fast_allocator())
        print(f"  {name:70s} {plain:15.1f} s {fast:7.1f} s")

    # PYTHON
    deck = tables.sweep_deck(kit, swept, CORNER, conditions["process"], conditions["temp"])
    spice.run(deck, folder / "profile", "sweep", rawfile="sweep.raw", allocator=spice.fast_allocator())
    start = time.process_time()
    arrays = tables.parse_sweep(folder / "profile/sweep.raw", swept)
    parsed = time.process_time() - start
    start = time.process_time()
    tables.write(folder / "profile/table.npz", tables.key(kit, grid, CORNER, conditions), swept, arrays)
    written = time.process_time() - start
    size = (folder / "profile/sweep.raw").stat().st_size / 2 ** 20
    print(f"  rawfile {size:.0f} MiB; Python parse {parsed:.2f} s, npz write {written:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Profile one device table, time it against one ngspice run "
                                                 "per point and build every table with two workers.")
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
    print(f"allocator: {spice.fast_allocator() or 'none found'}")
    profile(kit, grid, conditions, folder)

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

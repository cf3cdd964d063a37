"""The coarsest transient step that holds int_sine's and int_en's figures against a 50 ps run of the same deck.

Each run copies a bench's run folder of `signoff run` (build/signoff/vco/spec/BENCH/CORNER), points its
includes at the copy, changes the tran line's print and maximum step, solves with Sparse 1.3 or, when
asked, KLU, runs ngspice on one core and then the bench's own post script on the copy.

Run from the repository root after `signoff run`:
    python3 benches/sweeps/transient_step.py int_sine [--corners ...] [--steps-ps ...] [--klu]
It prints the tables of doc/loss_tracking.md (Transient steps)."""
import argparse
import importlib.util
import os
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nanoquad import measure, spice

SOURCE = Path("build/signoff/vco/spec")
FOLDER = Path("build/sweeps/transient_step")
REFERENCE_PS = 50
PERIOD_PS = 25000  # the 40 MHz drive of int_sine
BENCHES = {
    "int_sine": {"deck": "integrator_sine", "post": "benches/integrator_sine_post.py",
                 "figure": "net_conductance_160mv_pct", "corners": ("tt", "ss_hot_low"),
                 "steps_ps": tuple(PERIOD_PS / count for count in (200, 100, 50, 25, 20, 16, 15, 12, 10, 5))},
    "int_en": {"deck": "integrator_en", "post": "benches/integrator_en_post.py",
               "figure": "en_settle_ns", "corners": ("tt", "ss_hot_low", "ff_cold_high", "ss_cold_low", "ff_hot_low"),
               "steps_ps": (1000, 2000, 4000, 5000, 10000, 20000, 25000, 30000, 40000, 50000)},
}

# TOLERANCES
# 0.02 degree of the admittance angle, as points of G/B in %: d(atan x)/dx is 1/(1 + x^2), within 0.2%
# of 1 for a node inside the 4% window, so the bound is 100 * 0.02 * pi / 180.
CONDUCTANCE_POINTS = 100 * np.radians(0.02)
SETTLE_FRACTION = 0.02
LEVEL_V = 0.005

TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


def prepare(bench, corner, step_ps, klu):
    """A copy of the bench's run folder with the deck's step changed; returns the folder and the deck's name."""
    source = SOURCE / bench / corner
    name = BENCHES[bench]["deck"]
    deck_path = source / f"{name}.sp"
    if not deck_path.is_file():
        raise spice.SpiceError(f"{deck_path}: no deck; run `signoff run` first")
    place = FOLDER / bench / corner / (f"{step_ps:.10g}ps" + ("_klu" if klu else ""))
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    for part in ("header.spice", "cells.spice", ".spiceinit"):
        shutil.copy(source / part, place / part)

    text = deck_path.read_text()
    text, count = re.subn(r'^\.include "[^"]*/(header|cells)\.spice"$',
                          lambda match: f'.include "{(place / (match.group(1) + ".spice")).resolve()}"', text, flags=re.M)
    if count != 2:
        raise spice.SpiceError(f"{deck_path}: expected the header and cells includes, found {count}")
    found = TRAN.findall(text)
    if len(found) != 1 or found[0][0] != found[0][2]:
        raise spice.SpiceError(f"{deck_path}: expected one tran line with equal print and maximum steps")
    text = TRAN.sub(lambda match: f"tran {step_ps:.10g}p {match.group(2)} 0 {step_ps:.10g}p", text)
    text = text.replace("\n.options klu\n", "\n")
    if klu:
        text = text.replace("\n.control\n", "\n.options klu\n.control\n", 1)

    # signoff's start-up lines name the project's root as the source path; the copy reads only absolute includes
    lines = [line for line in (place / ".spiceinit").read_text().splitlines() if "sourcepath" not in line]
    (place / ".spiceinit").write_text("\n".join(lines + [line for line in spice.SPICEINIT if line not in lines]) + "\n")
    (place / f"{name}.sp").write_text(text)
    for stale in place.glob(f"{name}.txt"):
        stale.unlink()
    return place, name


def simulate(place, name, core):
    """ngspice -b on one core; returns wall and CPU seconds and what it printed."""
    begin = time.perf_counter()
    with open(place / f"{name}.out", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, SPICE_USERINIT_DIR=str(place.resolve())),
                                   preexec_fn=lambda: os.sched_setaffinity(0, {core}))
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.perf_counter() - begin
    text = (place / f"{name}.out").read_text()
    failed = spice.ERROR.search(text)
    if process.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {process.returncode}"
        raise spice.SpiceError(f"{place / name}.sp: ngspice failed ({reason})")
    return wall, usage.ru_utime + usage.ru_stime, text


def post(bench, place):
    done = subprocess.run([sys.executable, BENCHES[bench]["post"]], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(place.resolve())))
    if done.returncode != 0:
        raise spice.SpiceError(f"{BENCHES[bench]['post']} on {place}: {done.stderr.strip()}")
    return spice.values(done.stdout, [BENCHES[bench]["figure"]], str(place))[BENCHES[bench]["figure"]]


def en_post():
    found = importlib.util.spec_from_file_location("integrator_en_post", BENCHES["int_en"]["post"])
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def common_mode(place):
    """Final level (V), the time from EN of the last entry into 5 mV of it (ns) and whether the post script's
    measure reads the whole record, from the en deck's common-mode waveform."""
    en = en_post()
    data = spice.table(place / "integrator_en.txt", 4)
    time_s, common = data[:, 0], data[:, 1]
    tail = time_s >= time_s[-1] - en.FINAL_S
    final = float(np.mean(common[tail]))
    outside = np.nonzero((np.abs(common - final) > en.TOLERANCE_V) & (time_s >= en.EN_S))[0]
    if outside.size == 0 or outside[-1] == time_s.size - 1:
        raise measure.MeasureError(f"{place}: the common mode has no last entry into its final band")
    crossing = time_s[outside[-1] + 1] - en.EN_S
    whole = measure.settling_time(time_s, common, en.EN_S, en.TOLERANCE_V, en.FINAL_S, en.FLAT_V) \
        == time_s[-1] - en.EN_S
    return final, crossing * 1e9, whole


def one(bench, corner, step_ps, klu, cores):
    if bench == "int_sine" and abs(PERIOD_PS / step_ps - round(PERIOD_PS / step_ps)) > 1e-6:
        raise SystemExit(f"{step_ps} ps is not a whole fraction of the {PERIOD_PS} ps period")
    place, name = prepare(bench, corner, step_ps, klu)
    core = cores.get()
    try:
        wall, cpu, text = simulate(place, name, core)
    finally:
        cores.put(core)
    solver = re.search(r"Using (.*) as Direct Linear Solver", text)
    result = {"wall": wall, "cpu": cpu, "figure": post(bench, place), "solver": solver.group(1) if solver else "?"}
    if bench == "int_en":
        result["final"], result["crossing"], result["whole"] = common_mode(place)
    return result


def holds(bench, row, reference):
    if bench == "int_sine":
        return abs(row["figure"] - reference["figure"]) <= CONDUCTANCE_POINTS
    if reference["whole"] or row["whole"]:
        return (row["whole"] == reference["whole"] and abs(row["final"] - reference["final"]) <= LEVEL_V
                and abs(row["crossing"] - reference["crossing"]) <= SETTLE_FRACTION * reference["crossing"])
    return abs(row["figure"] - reference["figure"]) <= SETTLE_FRACTION * reference["figure"]


def report(bench, corners, runs):
    figure = BENCHES[bench]["figure"]
    print(f"\n{bench}: {figure}, held against {REFERENCE_PS} ps")
    if bench == "int_sine":
        print("| corner | step | solver | figure (%) | change (points) | holds | ngspice wall / CPU (s) |")
        print("|---|---|---|---|---|---|---|")
    else:
        print("| corner | step | solver | figure (ns) | change | final level (mV) | last entry into 5 mV (ns) "
              "| holds | ngspice wall / CPU (s) |")
        print("|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        reference = runs[corner, REFERENCE_PS, False]
        for (where, step_ps, klu), row in sorted(runs.items(), key=lambda item: (item[0][1], item[0][2])):
            if where != corner:
                continue
            step = f"{step_ps:.6g} ps" if step_ps < 1000 else f"{step_ps / 1000:.6g} ns"
            verdict = "reference" if (step_ps, klu) == (REFERENCE_PS, False) else \
                ("yes" if holds(bench, row, reference) else "no")
            timing = f"{row['wall']:.1f} / {row['cpu']:.1f}"
            if bench == "int_sine":
                print(f"| {corner} | {step} | {row['solver']} | {row['figure']:.5f} | "
                      f"{row['figure'] - reference['figure']:+.5f} | {verdict} | {timing} |")
            else:
                change = (row["figure"] - reference["figure"]) / reference["figure"]
                shown = f"{row['figure']:.1f}" + (" (whole record)" if row["whole"] else "")
                print(f"| {corner} | {step} | {row['solver']} | {shown} | {100 * change:+.2f}% | "
                      f"{1e3 * row['final']:.2f} | {row['crossing']:.1f} | {verdict} | {timing} |")


def timing(bench, corners, steps, repeat):
    """Both solvers at each step, one run at a time on one core, each run repeat times; the median wall time."""
    cores = queue.Queue()
    cores.put(min(os.sched_getaffinity(0)))
    jobs = [(corner, step, klu) for corner in corners for step in steps for klu in (False, True)]
    runs = {job: [] for job in jobs}
    for _ in range(repeat):
        for job in jobs:
            runs[job].append(one(bench, *job, cores))
    print(f"\n{bench}: ngspice wall time, one run at a time on one core, median of {repeat}")
    print("| corner | step | solver | figure | wall (s) | CPU (s) |")
    print("|---|---|---|---|---|---|")
    for (corner, step_ps, klu), found in runs.items():
        figures = {row["figure"] for row in found}
        if len(figures) != 1:
            raise spice.SpiceError(f"{bench} {corner} {step_ps:g} ps: repeats disagree ({sorted(figures)})")
        print(f"| {corner} | {step_ps / 1000:.6g} ns | {found[0]['solver']} | {found[0]['figure']:.6g} | "
              f"{np.median([row['wall'] for row in found]):.2f} | {np.median([row['cpu'] for row in found]):.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=tuple(BENCHES))
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--steps-ps", nargs="+", type=float)
    parser.add_argument("--klu", nargs="+", type=float, default=[], help="steps (ps) also run with .options klu")
    parser.add_argument("--timing", type=int, metavar="REPEAT",
                        help="time both solvers at the given steps instead, with no reference")
    arguments = parser.parse_args(argv)
    bench = arguments.bench
    corners = arguments.corners or BENCHES[bench]["corners"]
    if arguments.timing:
        timing(bench, corners, sorted(set(arguments.steps_ps or BENCHES[bench]["steps_ps"])), arguments.timing)
        return
    steps = sorted(set(arguments.steps_ps or BENCHES[bench]["steps_ps"]) | {REFERENCE_PS})

    cores = queue.Queue()
    for core in sorted(os.sched_getaffinity(0))[:2]:  # at most two ngspice runs at once
        cores.put(core)
    jobs = [(corner, step, False) for corner in corners for step in steps]
    jobs += [(corner, step, True) for corner in corners for step in arguments.klu]
    with ThreadPoolExecutor(max_workers=cores.qsize()) as pool:
        found = pool.map(lambda job: one(bench, *job, cores), jobs)
        runs = dict(zip(jobs, found))
    report(bench, corners, runs)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"transient_step: {error}", file=sys.stderr)
        sys.exit(1)

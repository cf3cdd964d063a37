import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nanoquad import bench, measure, render, spice  # noqa: E402

SIZING = ROOT / "design/vco.sizing.toml"
CELLS = ROOT / "cells"
RUNS = ROOT / "build/sweeps/cm_amplifier_trade"
CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low")
MILLER_SIDES_UM = (6.8, 5.0, 4.0, 3.0, 2.0)
TAIL_FACTORS = (1, 2, 4)
LONG_LOAD = {"load_l_um": 4.0, "load_fingers": 96}
AT_HZ = 40e6
G_AT_HZ = 1e6
AMPLIFIER = ("xds_", "xms_", "xdf_", "xmf_")  # the PMOS diodes and mirrors, all of the amplifier's VDD current

# Step bench: a 100 mV VCM step up and back, then a VBN step from the 40 MHz current to IABC max and back
VCM_STEP_V = 0.1
VCM_EDGE_S = 1e-9
VBN_EDGE_S = 10e-9
START_S = 0.2e-6
VCM_WINDOW_S = 1.5e-6
VBN_WINDOW_S = 4e-6
GUARD_S = 10e-9
SLOPE_S = 4e-9
SETTLE_V = 5e-3
HOLD_OHM = 1e3


def variants(sides=MILLER_SIDES_UM, factors=TAIL_FACTORS):
    """The committed sizing, then the long loads over Miller side and amplifier current."""
    committed = render.load(SIZING)["node_load"]
    found = [("baseline", {})]
    for side in sides:
        for factor in factors:
            changes = dict(LONG_LOAD, miller_w_um=side, miller_l_um=side,
                           sense_tail_fingers=committed["sense_tail_fingers"] * factor,
                           mirror_fingers=committed["mirror_fingers"] * factor,
                           sink_fingers=committed["sink_fingers"] * factor)
            found.append((f"l4-c{side:.1f}-t{factor}", changes))
    return found


def sizing_text(text, changes):
    """The sizing text with the listed [node_load] keys set; every key must already be there."""
    lines, section, left = [], None, dict(changes)
    for line in text.splitlines():
        header = re.match(r"^\[([\w.]+)\]\s*$", line)
        if header:
            section = header.group(1)
        key = re.match(r"^(\w+)\s*=", line)
        if section == "node_load" and key and key.group(1) in left:
            line = f"{key.group(1)} = {left.pop(key.group(1))!r}"
        lines.append(line)
    if left:
        raise SystemExit(f"cm_amplifier_trade: [node_load] of {SIZING} has no {', '.join(left)}")
    return "\n".join(lines) + "\n"


# DECKS

def split_deck(folder):
    deck = (folder / "integrator_ac.sp").read_text()
    head, marker, _ = deck.partition(".control")
    if not marker:
        raise spice.SpiceError(f"{folder}/integrator_ac.sp: no control section")
    return head


def replaced(head, old, new, folder):
    if head.count(old) != 1:
        raise spice.SpiceError(f"{folder}/integrator_ac.sp: expected one line {old!r}")
    return head.replace(old, new)


def node_deck(head, tail_max_a):
    return head + f"""idiff outn outp dc 0 ac 0
.control
op
let vbn_40mhz = v(vbn)
print vbn_40mhz
alter idiff acmag = 1
ac lin 3 {AT_HZ * 0.975:g} {AT_HZ * 1.025:g}
let across = v(outp) - v(outn)
wrdata node.txt across
alter itail dc = {tail_max_a:.6e}
op
let vbn_max = v(vbn)
print vbn_max
.endc
.end
"""


def gate_deck(head):
    # The outputs are held at AC ground, so the amplifier sees its own output impedance and G's capacitance
    return head + f"""cholp outp 0 1
choln outn 0 1
iprobe 0 xdut.xl.g dc 0 ac 1
.control
op
ac lin 3 {G_AT_HZ * 0.9:g} {G_AT_HZ * 1.1:g}
let gate = v(xdut.xl.g)
wrdata gate.txt gate
.endc
.end
"""


def step_times():
    vcm_up = START_S
    vcm_down = vcm_up + VCM_WINDOW_S
    vbn_up = vcm_down + VCM_WINDOW_S
    vbn_down = vbn_up + VBN_WINDOW_S
    return vcm_up, vcm_down, vbn_up, vbn_down, vbn_down + VBN_WINDOW_S


def step_deck(head, folder, vbn_40mhz, vbn_max):
    vcm_up, vcm_down, vbn_up, vbn_down, stop = step_times()
    vcm = (f"vcmac vcm cm dc 0 ac 0 pwl(0 0 {vcm_up:.4e} 0 {vcm_up + VCM_EDGE_S:.4e} {VCM_STEP_V} "
           f"{vcm_down:.4e} {VCM_STEP_V} {vcm_down + VCM_EDGE_S:.4e} 0)")
    vbn = (f"vtune vbn 0 pwl(0 {vbn_40mhz:.6f} {vbn_up:.4e} {vbn_40mhz:.6f} {vbn_up + VBN_EDGE_S:.4e} {vbn_max:.6f} "
           f"{vbn_down:.4e} {vbn_max:.6f} {vbn_down + VBN_EDGE_S:.4e} {vbn_40mhz:.6f})")
    head = replaced(head, "vcmac vcm cm dc 0 ac 0", vcm, folder)
    # The bench's tail servo, an ideal gain of 200 with no pole, runs away in a transient, so VBN is
    # driven here from the levels the servo settles to in the node deck.
    head = replaced(head, "eservo vbn 0 tail_drain target 200", vbn, folder)
    # The open node's difference drifts off in a transient, as the loss trim outweighs the loss on the
    # schematic. A resistor across the outputs holds it and carries no common-mode current.
    return head + f"""rhold outp outn {HOLD_OHM:g}
.control
tran 1n {stop:.4e} 0 5n
wrdata step.txt v(xdut.xl.g) v(outp) v(outn)
.endc
.end
"""


# MEASUREMENTS

def largest_rate(time, value, start, stop):
    grid = np.arange(start, stop, 1e-9)
    sampled = np.interp(grid, time, value)
    count = int(round(SLOPE_S / 1e-9))
    return np.max(np.abs(sampled[count:] - sampled[:-count])) / SLOPE_S


def recovery(time, value, start, stop):
    """Largest departure from the value at the window's end, the time to come within SETTLE_V of it, and
    whether it had stopped moving by the last tenth of the window."""
    inside = (time >= start) & (time <= stop)
    final = np.interp(stop, time, value)
    departure = np.abs(value[inside] - final)
    outside = np.flatnonzero(departure > SETTLE_V)
    settle = time[inside][outside[-1]] - start if outside.size else 0.0
    late = stop - 0.1 * (stop - start)
    still = abs(np.interp(late, time, value) - final) < SETTLE_V / 5
    return float(np.max(departure)), settle, bool(still)


def step_figures(folder):
    data = spice.table(folder / "step.txt", 6)
    time, gate = data[:, 0], data[:, 1]
    level = (data[:, 3] + data[:, 5]) / 2
    vcm_up, vcm_down, vbn_up, vbn_down, stop = step_times()
    vcm_windows = [(vcm_up + VCM_EDGE_S + GUARD_S, vcm_down), (vcm_down + VCM_EDGE_S + GUARD_S, vbn_up)]
    vbn_windows = [(vbn_up, vbn_down), (vbn_down, stop)]
    tuning = [recovery(time, level, start, end) for start, end in vbn_windows]
    settled = all(still for _, _, still in tuning) and all(
        recovery(time, level, start, end)[2] for start, end in vcm_windows)
    return {
        "g_slew_vcm": max(largest_rate(time, gate, start, end) for start, end in vcm_windows) / 1e6,
        "cm_slew_vcm": max(largest_rate(time, level, start, end) for start, end in vcm_windows) / 1e6,
        "tune_departure_mv": max(departure for departure, _, _ in tuning) * 1e3,
        "tune_settle_us": max(settle for _, settle, _ in tuning) * 1e6,
        "g_tune_mv": (np.interp(vbn_down, time, gate) - np.interp(vbn_up, time, gate)) * 1e3,
        "settled": settled,
    }


def admittance_at(path, at):
    frequency, (voltage,) = measure.read_ac(path)
    index = int(np.argmin(np.abs(frequency - at)))
    return 1 / voltage[index], frequency[index]


def amplifier_current(folder):
    text = measure.read_listing(folder / "integrator_devices.txt")
    found = measure.listing_values(text, ["id"], str(folder / "integrator_devices.txt"))
    chosen = [abs(rows["id"]) for name, rows in found.items()
              if name.startswith("m.xdut.xl.") and name[len("m.xdut.xl."):].startswith(AMPLIFIER)]
    if not chosen:
        raise measure.MeasureError(f"{folder}: no amplifier device of xdut in the listing")
    return sum(chosen)


AC_FIGURES = ["f_int_mhz", "dc_gain_db", "phase_40mhz_deg", "cm_pm_deg", "cm_error_mv"]
OP_FIGURES = ["headroom_40mhz_mv", "headroom_max_mv"]


def bench_log(out, bench_name, corner):
    folder = out / "spec" / bench_name / corner
    log = folder / "command.log"
    if not log.is_file():
        raise spice.SpiceError(f"{folder}: {bench_name} left no log")
    return folder, log.read_text()


def ac_figures(folder, log):
    """int_ac's figures as it printed them. Its post script prints none when one fails, so the others
    are then taken from its data as the post script takes them, and the failed one is left out."""
    try:
        return spice.values(log, AC_FIGURES, str(folder / "command.log")), None
    except spice.SpiceError:
        reason = log.strip().splitlines()[-1] if log.strip() else "no figures"
    frequency, (gain,) = measure.read_ac(folder / "integrator_diff.txt")
    cm_frequency, (follow,) = measure.read_ac(folder / "integrator_cm.txt")
    level = spice.values((folder / "integrator_op.txt").read_text(), ["output_p", "output_n", "reference"],
                         str(folder / "integrator_op.txt"))
    figures = dict.fromkeys(AC_FIGURES, math.nan)
    for name, figure in (
            ("f_int_mhz", lambda: measure.integration_frequency(frequency, gain) / 1e6),
            ("dc_gain_db", lambda: 20 * math.log10(measure.dc_gain(frequency, gain))),
            ("phase_40mhz_deg", lambda: measure.integrator_phase_error(frequency, gain, AT_HZ)),
            ("cm_pm_deg", lambda: measure.phase_margin(cm_frequency, measure.follower_loop_gain(follow))),
            ("cm_error_mv", lambda: abs((level["output_p"] + level["output_n"]) / 2 - level["reference"]) * 1e3)):
        try:
            figures[name] = figure()
        except measure.MeasureError:
            pass
    return figures, reason


def simulate(bench_name, corner, out):
    environment = dict(os.environ)
    venv = ROOT / ".venv/bin"
    if venv.is_dir():
        environment["PATH"] = f"{venv}{os.pathsep}{environment['PATH']}"
    # signoff exits 1 when a row is missed; a failed bench shows as a log without its figures
    subprocess.run(["signoff", "sim", "signoff/vco.toml", bench_name, "--corner", corner, "--schematic",
                    "--out", str(out)], cwd=ROOT, env=environment, capture_output=True, text=True)


def corner_run(job):
    name, corner, folder = job
    try:
        return name, corner, corner_figures(corner, folder), None
    except (spice.SpiceError, OSError) as error:
        return name, corner, None, str(error)


def corner_figures(corner, folder):
    if folder.exists():
        shutil.rmtree(folder)
    simulate("int_ac", corner, folder / "int_ac")
    simulate("int_op", corner, folder / "int_op")
    ac, log = bench_log(folder / "int_ac", "int_ac", corner)
    figures, figures["note"] = ac_figures(ac, log)
    op, log = bench_log(folder / "int_op", "int_op", corner)
    figures.update(spice.values(log, OP_FIGURES, str(op / "command.log")))

    frequency, (follow,) = measure.read_ac(ac / "integrator_cm.txt")
    figures["cm_crossover_mhz"] = measure.integration_frequency(frequency, measure.follower_loop_gain(follow)) / 1e6
    figures["amplifier_ua"] = amplifier_current(ac) * 1e6

    # Extra decks reuse int_ac's deck, models and cells, and signoff's start-up lines
    os.environ["SPICE_USERINIT_DIR"] = str(ac)
    head = split_deck(ac)
    unit = render.load(folder.parent / "vco.sizing.toml")["gm_unit"]
    tail_max = bench.bias_currents(unit, unit["tail_ua_max"][corner])[1]
    text = spice.run(node_deck(head, tail_max), folder / "node", "node")
    bias = spice.values(text, ["vbn_40mhz", "vbn_max"], "node deck")
    admittance, at = admittance_at(folder / "node/node.txt", AT_HZ)
    figures["node_ff"] = admittance.imag / (2 * math.pi * at) * 1e15

    spice.run(gate_deck(head), folder / "gate", "gate")
    admittance, at = admittance_at(folder / "gate/gate.txt", G_AT_HZ)
    figures["g_pf"] = admittance.imag / (2 * math.pi * at) * 1e12

    spice.run(step_deck(head, ac, bias["vbn_40mhz"], bias["vbn_max"]), folder / "step", "step")
    figures.update(step_figures(folder / "step"))
    return figures


# REPORT

COLUMNS = [  # key, heading, format
    ("f_int_mhz", "f_int MHz", "{:.1f}"), ("dc_gain_db", "gain dB", "{:.1f}"),
    ("cm_pm_deg", "CM PM deg", "{:.1f}"), ("cm_crossover_mhz", "CM UGF MHz", "{:.2f}"),
    ("cm_error_mv", "CM err mV", "{:.1f}"), ("node_ff", "node fF", "{:.1f}"), ("g_pf", "G pF", "{:.2f}"),
    ("amplifier_ua", "amp uA", "{:.2f}"), ("g_slew_vcm", "G slew V/us", "{:.3f}"),
    ("cm_slew_vcm", "out slew V/us", "{:.2f}"), ("tune_departure_mv", "tune dip mV", "{:.0f}"),
    ("tune_settle_us", "tune settle us", "{:.2f}"), ("g_tune_mv", "G tune mV", "{:.0f}"),
    ("headroom_40mhz_mv", "hr 40M mV", "{:.1f}"), ("headroom_max_mv", "hr max mV", "{:.1f}"),
]
SETTLING = [key for key, _, _ in COLUMNS].index("tune_settle_us")


def print_table(results):
    headings = ["variant", "corner"] + [heading for _, heading, _ in COLUMNS]
    rows = []
    for name, corner, figures, error in results:
        if figures is None:
            rows.append([name, corner, f"FAILED: {error}"])
            continue
        cells = ["failed" if math.isnan(figures[key]) else form.format(figures[key]) for key, _, form in COLUMNS]
        if not figures["settled"]:
            cells[SETTLING] += "*"
        rows.append([name, corner] + cells)
    widths = [max(len(heading), *(len(row[column]) for row in rows if len(row) > column))
              for column, heading in enumerate(headings)]
    print("  ".join(heading.rjust(width) for heading, width in zip(headings, widths)))
    for row in rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
    if any(figures and not figures["settled"] for _, _, figures, _ in results):
        print("* the output common mode was still moving at the end of a step window")
    for name, corner, figures, _ in results:
        if figures and figures["note"]:
            print(f"{name} {corner}: int_ac failed ({figures['note']}); its other figures are from its data")


def write_csv(results, path):
    keys = [key for key, _, _ in COLUMNS] + ["phase_40mhz_deg", "settled", "note"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["variant", "corner"] + keys + ["error"])
        for name, corner, figures, error in results:
            values = [figures[key] for key in keys] if figures else [""] * len(keys)
            writer.writerow([name, corner] + values + [error or ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Common-mode amplifier current against Miller capacitors with the "
                                                 "long node loads, on the schematic at every corner.")
    parser.add_argument("--side", action="append", type=float, help="Miller side in um for the long loads, "
                                                                     f"in place of {MILLER_SIDES_UM} (may be repeated)")
    parser.add_argument("--factor", action="append", type=int, help="amplifier tail fingers a branch for the long "
                                                                    f"loads, in place of {TAIL_FACTORS} (may be repeated)")
    parser.add_argument("--variant", action="append", help="one variant only (may be repeated)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner only (may be repeated)")
    parser.add_argument("--out", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args(argv)

    known = dict(variants(arguments.side or MILLER_SIDES_UM, arguments.factor or TAIL_FACTORS))
    unknown = set(arguments.variant or ()) - set(known)
    if unknown:
        raise SystemExit(f"cm_amplifier_trade: no variant {', '.join(sorted(unknown))}; known: {', '.join(known)}")
    chosen = [(name, changes) for name, changes in known.items() if not arguments.variant or name in arguments.variant]
    corners = arguments.corner or CORNERS
    out = Path(arguments.out).resolve()
    committed_sizing = SIZING.read_text()
    netlists = {path: path.read_text() for path in CELLS.glob("*.spice")}

    # The benches read cells/*.spice, so each variant is rendered over them; the committed netlists
    # are written back however the sweep ends.
    results = []
    try:
        for name, changes in chosen:
            folder = out / name
            folder.mkdir(parents=True, exist_ok=True)
            scratch = folder / "vco.sizing.toml"
            scratch.write_text(sizing_text(committed_sizing, changes))
            render.render_all(scratch, CELLS)
            jobs = [(name, corner, folder / corner) for corner in corners]
            with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
                for result in pool.map(corner_run, jobs):
                    results.append(result)
                    state = "failed: " + result[3] if result[3] else "done"
                    print(f"{result[0]} {result[1]}: {state}", file=sys.stderr, flush=True)
    finally:
        for path, text in netlists.items():
            path.write_text(text)

    write_csv(results, out / "figures.csv")
    print_table(results)


if __name__ == "__main__":
    main()

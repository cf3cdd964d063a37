import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, measure, spice, tables
from .extracted import header, node_wire_ff, write_cells
from .units import PredictionError, SizingRefused, worst

LEAST_TRIM_FINGERS = 2  # the layout splits each tail over two rows
RESCAN = 2  # fingers either side of the previous choice that a later coupling pass scans
CURVE_POINTS = 201


def amplitudes(spec):
    """Peak differential amplitudes of the design window's ends, in V: 115 and 160 mV for 230 to 320 mVpp."""
    low, high = spec["oscillator"]["amplitude_mvpp"]
    return low / 2e3, high / 2e3


def load_conductance(node, devices, amplitude=None):
    """The loads' differential conductance in S at balance, or at the fundamental of this peak differential
    amplitude. G holds still for a differential swing, so each wire's load sees only its drain move by half
    the amplitude."""
    load = node.sizing["node_load"]
    table = node.found(load["load_device"], load["load_w_um"])
    device = devices["load"]
    if amplitude is None:
        return load["load_fingers"] * device["gds"] / 2
    swing = amplitude / 2
    offsets = np.linspace(-1.5 * swing, 1.5 * swing, CURVE_POINTS)
    vsd = device["vds"] - offsets
    if np.any(vsd <= 0):
        raise PredictionError(f"{node.corner}: a {amplitude * 1e3:.0f} mV swing takes the loads out of the tables")
    # The current that a wire's load takes out of the node rises with the wire's voltage
    current = -load["load_fingers"] * table.lookup("id", load["load_l_um"], vsd, 0.0, vgs=device["vgs"])
    return measure.describing_gm(offsets, current, swing) / 2


def net_conductance(node, current_ua, amplitude=None, devices=None, trim=None):
    """The node's differential conductance in S and its parts: loads, units' drains (with loss_trim's) and
    loss_trim, whose figure may be given. The units' drains are taken at balance at every amplitude."""
    devices = devices or node.operating_point(current_ua)[0]
    loads = load_conductance(node, devices, amplitude)
    drains = node.loss(current_ua, devices) - load_conductance(node, devices)
    if trim is None:
        trim = node.trim.conductance(current_ua, amplitude) if node.trim else 0.0
    return {"loads": loads, "drains": drains, "trim": trim, "net": loads + drains + trim}


def node_figures(node, points, spec, excess_phase_deg=0.0, layout=None):
    """At each point (pair tail current in uA, integrator transconductance in S): the node's net conductance
    at balance and at both ends of the amplitude window, in uS and in % of the transconductance, and the
    quadrature error theta_A - phi1 that it leaves with the integrator's excess phase phi1. layout maps a
    point to what the extracted layout adds there in S (layout_conductances), the same at every amplitude."""
    layout = layout or {}
    found = {}
    for point, (tail, transconductance) in points.items():
        devices = node.operating_point(tail)[0]
        trims = node.trim.conductances(tail, amplitudes(spec)) if node.trim else {}
        for name, amplitude in (("balance", None),) + tuple(
                (f"{round(value * 1e3):d}mv", value) for value in amplitudes(spec)):
            parts = net_conductance(node, tail, amplitude, devices, trims.get(amplitude, 0.0))
            share = layout.get(point, 0.0)
            parts = dict(parts, layout=share, net=parts["net"] + share)
            percent = 100 * parts["net"] / transconductance
            found[point, name] = {**{key: value * 1e6 for key, value in parts.items()},
                                  "pct": percent, "g_us": transconductance * 1e6,
                                  "quadrature_deg": math.degrees(math.atan(percent / 100)) - excess_phase_deg}
    return found


def worst_error(figures, point=None):
    """The largest quadrature error, either way, over every corner, point and amplitude, or at one point."""
    return max(abs(found["quadrature_deg"]) for table in figures.values()
               for (where, _), found in table.items() if point in (None, where))


def choose_fingers(trims, spec):
    """The trim: among the trims that hold the quadrature budget at every corner's 40 MHz point, the one with
    the least error over every point and amplitude, the smaller on a tie.

    trims maps a finger count, or an input length and a count, to {corner: node_figures}."""
    budget = spec["budget"]["quadrature"]["error_deg"]
    worst_all, worst_40 = {}, {}
    for fingers, figures in trims.items():
        errors = {(corner, point, name): found["quadrature_deg"] for corner, table in figures.items()
                  for (point, name), found in table.items()}
        worst_all[fingers] = worst({key: abs(value) for key, value in errors.items()}, max)[1]
        where, value = worst({key: abs(value) for key, value in errors.items() if key[1] == "40mhz"}, max)
        worst_40[fingers] = (value, where, errors[where])
    held = [fingers for fingers, (value, _, _) in worst_40.items() if value <= budget]
    if not held:
        fingers = min(worst_40, key=lambda count: (worst_40[count][0], count))
        value, (corner, _, name), signed = worst_40[fingers]
        raise SizingRefused("quadrature", f"the least quadrature error at the 40 MHz points is {signed:+.2f} degrees "
                                          f"at {corner} ({name}) with trim {fingers}, against at most "
                                          f"+/-{budget:g}; {value - budget:.2f} degrees over")
    return min(held, key=lambda count: (worst_all[count], count))


def check_window(figures, spec):
    """Refuses a node whose net conductance leaves the specification's window anywhere; returns the window
    that the sizing fills, in % of the integrator's transconductance."""
    low, high = spec["budget"]["loss"]["window_pct"]
    values = {(corner, point, name): found["pct"] for corner, table in figures.items()
              for (point, name), found in table.items()}
    (corner, point, name), least = worst(values)
    if least < low:
        raise SizingRefused("loss", f"the node's net conductance at {corner} ({point}, {name}) is {least:+.2f}% of "
                                    f"the integrator's gm, against at least {low:+g}%; {low - least:.2f} points short")
    (corner, point, name), greatest = worst(values, max)
    if greatest > high:
        raise SizingRefused("loss", f"the node's net conductance at {corner} ({point}, {name}) is {greatest:+.2f}% "
                                    f"of the integrator's gm, against at most {high:+g}%; "
                                    f"{greatest - high:.2f} points over")
    return [least, greatest]


def trim_sizing(spec, unit, fingers, length=None):
    """The [loss_trim] table: the specification's inputs with the units' ratio, finger width and tail."""
    trim = spec["loss_trim"]
    return {"device": trim["device"], "finger_w_um": unit["finger_w_um"],
            "input_l_um": length or trim["input_lengths_um"][-1], "ratio": unit["ratio"],
            "small_fingers": trim["small_fingers"], "tail_device": unit["tail_device"], "tail_l_um": unit["tail_l_um"],
            "tail_fingers": fingers}


def size_trim(sizing, nodes, points, spec, excess_phase, around=None, layout=None):
    """The trim's input length and tail fingers for the least quadrature error, and each corner's node
    figures with them; nodes and points map each corner to its Node and to node_figures' points, excess_phase
    to phi1 and layout to the layout's conductance. around, a finger count, keeps the scan within RESCAN
    fingers of it."""
    layout = layout or {}
    budget = spec["budget"]["quadrature"]["error_deg"]
    least, most = LEAST_TRIM_FINGERS, spec["loss_trim"]["most_tail_fingers"]
    if around:
        least, most = max(least, around - RESCAN), min(most, around + RESCAN)
    trims = {}
    for length in spec["loss_trim"]["input_lengths_um"]:
        # More fingers only lower the net conductance, so the worst error falls and then rises: the scan
        # stops once it has risen twice past a count that holds the budget
        rising, held = 0, False
        for fingers in range(least, most + 1):
            trial = dict(sizing, loss_trim=dict(sizing["loss_trim"], input_l_um=length, tail_fingers=fingers))
            found = {corner: node_figures(node.with_sizing(trial), points[corner], spec, excess_phase[corner],
                                          layout.get(corner))
                     for corner, node in nodes.items()}
            held = held or worst_error(found, "40mhz") <= budget
            if (length, fingers - 1) in trims:
                rising = rising + 1 if worst_error(found) > worst_error(trims[length, fingers - 1]) else 0
            trims[length, fingers] = found
            if rising >= 2 and held:
                break
    choice = choose_fingers(trims, spec)
    return choice, trims[choice]


# THE LAYOUT'S SHARE

def node_conductance(sizing, corner, conditions, kit, folder, frequency_hz, extracted=True, cells=True, edit=None):
    """The real part in S of one node's differential admittance at this frequency, from int_ac's node
    (bench.loaded_node) held at balance. Extracted, the gm_unit and loss_trim are the models of their layout
    and the node carries its own and the next integrator's input wiring as one floating capacitor. cells
    writes the cells into folder, else they are there; edit, given, rewrites the deck's header."""
    runs = [{"frequency": frequency_hz}]
    return node_conductances(sizing, corner, conditions, kit, folder, runs, extracted, cells, edit)[0]


def node_conductances(sizing, corner, conditions, kit, folder, runs, extracted=True, cells=True, edit=None):
    """node_conductance for several runs of one deck, so that the models load once. Each run is a table
    of its frequency, the global parameters that it sets (then applied by a reset) and the alter lines
    that follow; a parameter keeps its value into the next run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if cells:
        write_cells(sizing, folder, extracted)
    wire = node_wire_ff(sizing, extracted)
    opening = header(sizing, corner, conditions, kit)
    control = []
    for index, found in enumerate(runs):
        frequency = found["frequency"]
        if found.get("parameters"):
            control += [f"alterparam {name} = {value:.6g}" for name, value in found["parameters"].items()]
            control.append("reset")
        control += list(found.get("alters", ()))
        control += ["alter iy acmag = 1", f"ac lin 1 {frequency:g} {frequency:g}",
                    "let admittance = 1 / (v(outp) - v(outn))", "let real_y = real(admittance)",
                    f'echo "real_y_{index} = $&real_y"']
    lines = "\n".join(control)
    deck = f"""* one node's admittance, corner {corner}
{edit(opening) if edit else opening}{bench.loaded_node(bench.PIN_FF)}
cwire outp outn {wire:.6g}f
{bench.balance("outp", "outn", "hold_out")}
.control
{lines}
.endc
.end
"""
    text = spice.run(deck, folder, "node")
    names = [f"real_y_{index}" for index in range(len(runs))]
    found = spice.values(text, names, f"{folder}/node.sp")
    return [found[name] for name in names]


def layout_conductances(sizing, conditions, kit, folder, points, workers=None):
    """At every corner and point, in S: the node's conductance on the extracted model less that on the
    rendered cells, at the point's tail current and frequency. points maps each corner to {point: (pair tail
    current in uA, frequency in Hz)}. The layout adds what the wiring and drawn diffusion on the units' and
    the trim's common sources make of the node, which the tables' figures of the rendered node lack. Each
    corner and view is one deck whose bias sources are altered to each point's current."""
    jobs = [(corner, view) for corner in conditions for view in (True, False)]
    unit = sizing["gm_unit"]

    def one(job):
        corner, view = job
        runs = []
        for tail, frequency_hz in points[corner].values():
            replica, tail_finger = bench.bias_currents(unit, tail)
            runs.append({"frequency": frequency_hz,
                         "alters": [f"alter ireplica dc = {replica:.6e}", f"alter itail dc = {tail_finger:.6e}"]})
        name = f"{corner}_{'extracted' if view else 'rendered'}"
        return node_conductances(sizing, corner, conditions[corner], kit, Path(folder) / name, runs, view)

    with ThreadPoolExecutor(max_workers=tables.workers_allowed(workers)) as pool:
        found = dict(zip(jobs, pool.map(one, jobs)))
    return {corner: {point: found[corner, True][index] - found[corner, False][index]
                     for index, point in enumerate(points[corner])}
            for corner in conditions}

"""Node conductance over the corners under each loss-tracking measure, from the tool's tables.

Run from the repository root after `make tables size`:
    python3 benches/sweeps/loss_measures.py
It prints the tables of doc/loss_tracking.md."""
import copy
import math
import sys

import numpy as np

from nanoquad import loss, render, spec as specs, tables, units, vco

CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low")
REPLICA_DROPS_V = (0.1, 0.15, 0.2)


def targets_at(sizing, found, spec, corner, current):
    """Tail drain-source target that follows the tails' vdsat at this current (measure 1), 5 mV grid."""
    unit = sizing["gm_unit"]
    tails = found[corner](unit["tail_device"], unit["finger_w_um"])
    inputs = found[corner](unit["device"], unit["finger_w_um"])
    headroom = spec["budget"]["headroom"]
    kept = (headroom["margin_mv"] + headroom["guard_mv"]) / 1e3
    peak, _ = units.swing(spec)
    target = unit["tail_vds_v"][corner]
    for _ in range(3):
        vdsat = units.tail_vdsat(tails, unit, unit["tail_fingers"], current, target)
        drop = units.GmUnit(dict(unit, tail_vds_v={corner: target}), corner, inputs, tails).source_drop(current, peak)
        target = vdsat + drop + kept
    return math.ceil(round(target * 200, 6)) / 200


def variant(sizing, spec, found, conditions, length=None, trim=None):
    changed = copy.deepcopy(sizing)
    if length:
        load = changed["node_load"]
        load["load_l_um"] = length
        load["load_fingers"] = units.size_load_fingers(
            dict(changed, node_load=dict(load, load_finger_step=spec["node_load"]["load_finger_step"])),
            spec, found, conditions, changed["gm_unit"]["tail_ua_max"]["tt"])
    if trim is None:
        changed.pop("loss_trim", None)
    else:
        changed["loss_trim"]["tail_fingers"] = trim
    return changed


def points(sizing, law, corner):
    tail = sizing["gm_unit"]["tail_ua_40mhz"][corner]
    found = {}
    for point, iabc in (("min", law.range[0]), ("40mhz", tail / law.tail_per_iabc * 1e-6), ("max", law.range[1])):
        found[point] = (law.tail_ua(iabc), vco.integrator_gm(law.node.units, law.gm(iabc)))
    return found


def loss_table(title, sizing, spec, laws, found, measure_one=False):
    """Each corner's loss in % of the integrator's gm at the three points, at balance and at 160 mV."""
    print(f"\n{title}: load {sizing['node_load']['load_fingers']} x {sizing['node_load']['load_l_um']:g} um")
    print("corner        min            40 MHz         max            C 40 MHz (fF)")
    spread = []
    for corner in CORNERS:
        node = laws[corner].node.with_sizing(sizing)
        row = []
        for point, (tail, transconductance) in points(sizing, laws[corner], corner).items():
            trial = node
            if measure_one:
                moved = copy.deepcopy(sizing)
                moved["gm_unit"]["tail_vds_v"] = dict(moved["gm_unit"]["tail_vds_v"],
                                                      **{corner: targets_at(sizing, found, spec, corner, tail)})
                trial = node.with_sizing(moved)
            figures = loss.node_figures(trial, {point: (tail, transconductance)}, spec)
            balance, high = figures[point, "balance"]["pct"], figures[point, "160mv"]["pct"]
            spread += [balance, high]
            row.append(f"{balance:5.2f} / {high:5.2f}")
        capacitance, _ = node.capacitance(sizing["gm_unit"]["tail_ua_40mhz"][corner], extracted=True)
        print(f"{corner:<13} " + "  ".join(row) + f"  {capacitance * 1e15:6.1f}")
    print(f"spread {min(spread):.2f} to {max(spread):.2f}% ({max(spread) - min(spread):.2f} points)")
    return spread


def replica_study(sizing, spec, laws):
    """Measure 2: a replica load at G with its drain held drop volts above the node loses current as the
    loads near triode. The fit asks how well a trim that adds a multiple of that loss would follow the
    loads; the residual is the half-spread left, before mismatch."""
    print("\nmeasure 2: replica deficiency against the loads' loss (% of gm)")
    for drop in REPLICA_DROPS_V:
        losses, deficits = [], []
        for corner in CORNERS:
            node = laws[corner].node.with_sizing(sizing)
            load = sizing["node_load"]
            table = node.found(load["load_device"], load["load_w_um"])
            for point, (tail, transconductance) in points(sizing, laws[corner], corner).items():
                devices = node.operating_point(tail)[0]
                figures = loss.node_figures(node, {point: (tail, transconductance)}, spec)
                device = devices["load"]
                replica = table.lookup("id", load["load_l_um"], max(device["vds"] - drop, 0.02), 0.0,
                                       vgs=device["vgs"])
                losses.append(figures[point, "160mv"]["pct"])
                deficits.append(1 - float(replica) / device["id"])
        matrix = np.vstack([np.ones(len(deficits)), deficits]).T
        fit, *_ = np.linalg.lstsq(matrix, np.array(losses), rcond=None)
        residual = np.array(losses) - matrix @ fit
        print(f"drop {drop * 1e3:.0f} mV: deficit {min(deficits) * 100:.1f} to {max(deficits) * 100:.1f}% of the "
              f"load current, fit {fit[0]:.2f}% + {fit[1]:.1f} x deficit, residual +/-{abs(residual).max():.2f}%")


def main():
    spec = specs.load()
    sizing = render.load("design/vco.sizing.toml")
    sizer = vco.Sizer(spec, spec["limits"])
    found, conditions = sizer.found, sizer.conditions
    laws = {corner: sizer.law(sizing, corner) for corner in CORNERS}
    committed = sizing["node_load"]["load_l_um"]
    for length in sorted({2.0, 3.0, 4.0, committed}):
        trial = variant(sizing, spec, found, conditions, length=length)
        loss_table(f"loads at L = {length:g} um, no trim", trial, spec, laws, found)
        if length == 2.0:
            loss_table("measure 1 at L = 2 um: tail target at the present current", trial, spec, laws, found, True)
    loss_table("committed sizing, with its trim", sizing, spec, laws, found)
    replica_study(variant(sizing, spec, found, conditions, length=committed), spec, laws)
    return 0


if __name__ == "__main__":
    sys.exit(main())

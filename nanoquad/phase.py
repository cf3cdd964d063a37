import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, render, spice, tables, units
from .extracted import header, node_wire_ff, write_cells
from .units import PredictionError, SizingRefused, worst

REFERENCE_HZ = 1e3    # the DC reference of every phase
SIDE_GRID_UM = 0.05
TRIAL_SIDES_UM = (1.5, 2.5)


# SIMULATIONS

def _deck(sizing, corner, conditions, kit, cell):
    """The unit or the integrator with its outputs held at the common-mode level, so that its output
    current is the units' own transconductance."""
    instance = ("xdut inp inn outp outn cm vbn vdd 0 integrator" if cell == "integrator"
                else "xdut inp inn outp outn vbn 0 gm_unit")
    return f"""* {cell} transconductance phase, corner {corner}
{header(sizing, corner, conditions, kit)}
* DRIVE AND HELD OUTPUTS
vd vd 0 dc 0 ac 1
ebuffer level 0 cm 0 1
einp inp level vd 0 0.5
einn inn level vd 0 -0.5
vop outp held 0
von outn held 0
ehold held 0 cm 0 1
{instance}
.control
"""


def lead(sizing, corner, conditions, kit, folder, frequency_hz, cell="gm_unit", extracted=False):
    """Phase in degrees of the output current at this frequency less that at 1 kHz; a lead is positive."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_cells(sizing, folder, extracted)
    deck = _deck(sizing, corner, conditions, kit, cell)
    for name, point in (("low", REFERENCE_HZ), ("high", frequency_hz)):
        deck += (f"ac lin 1 {point:g} {point:g}\nlet current_{name} = i(vop) - i(von)\n"
                 f'let real_{name} = real(current_{name})\nlet imag_{name} = imag(current_{name})\n'
                 f'echo "real_{name} = $&real_{name}"\necho "imag_{name} = $&imag_{name}"\n')
    deck += ".endc\n.end\n"
    text = spice.run(deck, folder, f"{cell}_phase")
    found = spice.values(text, ["real_low", "imag_low", "real_high", "imag_high"], f"{folder}/{cell}_phase.sp")
    low = complex(found["real_low"], found["imag_low"])
    high = complex(found["real_high"], found["imag_high"])
    if abs(low) == 0:
        raise PredictionError(f"{corner}: the {cell} carries no output current at {REFERENCE_HZ:g} Hz")
    return math.degrees(math.remainder(np.angle(high) - np.angle(low), 2 * math.pi))


def leads(sizing, conditions, kit, folder, frequency_hz, workers=None):
    """At every corner: the unit's and the integrator's lead, on the schematic and on the extracted model."""
    jobs = [(corner, cell, view) for corner in conditions for cell in ("gm_unit", "integrator")
            for view in ("schematic", "extracted")]

    def one(job):
        corner, cell, view = job
        return lead(sizing, corner, conditions[corner], kit, Path(folder) / f"{corner}_{cell}_{view}", frequency_hz,
                    cell, view == "extracted")

    with ThreadPoolExecutor(max_workers=tables.workers_allowed(workers)) as pool:
        found = dict(zip(jobs, pool.map(one, jobs)))
    return {corner: {cell: {view: found[corner, cell, view] for view in ("schematic", "extracted")}
                     for cell in ("gm_unit", "integrator")} for corner in conditions}


# PHASE CAPACITOR

def size_capacitor(sizing, conditions, kit, folder, frequency_hz, budget_deg, workers=None):
    """The side of the phase MIMs that puts the extracted unit's phase nearest zero at tt, on a 0.05 um grid.

    The unit's phase is close to linear in the MIM's capacitance, so two trial sides at tt fix the line.
    The chosen side is then simulated at every corner, and a lead past budget_deg anywhere is refused."""
    cap = conditions["tt"]["cap"]
    trials = []
    for side in TRIAL_SIDES_UM:
        trial = _with_side(sizing, side)
        phase = lead(trial, "tt", conditions["tt"], kit, Path(folder) / f"trial_{side:g}", frequency_hz,
                     extracted=True)
        trials.append((units.mim(kit, cap, side, side), phase))
    (first, first_phase), (second, second_phase) = trials
    if first_phase <= second_phase:
        raise PredictionError(f"a larger phase MIM did not lower the unit's lead ({first_phase:+.3f} then "
                              f"{second_phase:+.3f} degrees)")
    wanted = first + first_phase * (second - first) / (first_phase - second_phase)
    least = render.LEAST_MIM_UM
    side = max(least, round(units.mim_side(kit, cap, max(wanted, 0.0)) / SIDE_GRID_UM) * SIDE_GRID_UM) \
        if wanted > units.mim(kit, cap, least, least) else least
    sized = _with_side(sizing, round(side, 6))

    with ThreadPoolExecutor(max_workers=tables.workers_allowed(workers)) as pool:
        phases = dict(zip(conditions, pool.map(
            lambda corner: lead(sized, corner, conditions[corner], kit, Path(folder) / f"sized_{corner}",
                                frequency_hz, extracted=True), conditions)))
    corner, worst_phase = worst({name: abs(value) for name, value in phases.items()}, max)
    if worst_phase > budget_deg:
        raise SizingRefused("phase", f"the extracted gm_unit's phase at {corner} is {phases[corner]:+.2f} degrees "
                                     f"with {side:g} um phase MIMs, against at most +/-{budget_deg:g}; "
                                     f"{worst_phase - budget_deg:.2f} degrees over")
    return round(side, 6), phases


def _with_side(sizing, side):
    return dict(sizing, gm_unit=dict(sizing["gm_unit"], phase_mim_um=side))


# QUADRATURE

def quadrature(sizing, corner, conditions, kit, folder, frequency_hz, extracted=True):
    """theta_A - phi1 in degrees: node A's phase against an ideal integrator at this frequency, with gm1
    driven and gm2 and node B attached as int_quad has them. Extracted, the units are the model of their
    layout and each node carries the specification's wiring and the next integrator's input wiring as
    floating capacitors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_cells(sizing, folder, extracted)
    wire = node_wire_ff(sizing, extracted)
    deck = f"""* node A with node B attached, corner {corner}
{header(sizing, corner, conditions, kit)}{bench.opened_loop(bench.PIN_FF)}
cwirea ip in {wire:.6g}f
cwireb qp qn {wire:.6g}f
.control
ac lin 1 {frequency_hz:g} {frequency_hz:g}
let node_a = v(ip) - v(in)
let real_a = real(node_a)
let imag_a = imag(node_a)
echo "real_a = $&real_a"
echo "imag_a = $&imag_a"
.endc
.end
"""
    text = spice.run(deck, folder, "quadrature")
    found = spice.values(text, ["real_a", "imag_a"], f"{folder}/quadrature.sp")
    phase = math.degrees(math.atan2(found["imag_a"], found["real_a"]))
    return (phase + 180) % 180 - 90


def quadratures(sizing, conditions, kit, folder, frequency_hz, workers=None):
    with ThreadPoolExecutor(max_workers=tables.workers_allowed(workers)) as pool:
        return dict(zip(conditions, pool.map(
            lambda corner: quadrature(sizing, corner, conditions[corner], kit, Path(folder) / corner, frequency_hz),
            conditions)))

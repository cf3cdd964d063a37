import math
import re
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq

from . import bench, measure, spice, tables

SWEEP_V = 0.25      # the gm_dc bench's input sweep, +/-
STEP_V = 0.002
DRIVE_V = 0.16      # peak differential drive of the describing-function figures
FALSE_POSITION_STEPS = 16  # steps of the pair's common-source solution
LEAST_EDGE_V = 0.03  # keeps the common source inside the tables' VDS and VSB grids
DIODE_LOW_V = 0.03   # a diode this low still lies inside every VDS grid


class PredictionError(RuntimeError):
    """A prediction that the tables cannot make."""


class GmUnit:
    """The gm_unit at one corner from the device tables, biased as the gm_unit benches bias it."""

    def __init__(self, unit, corner, input_table, tail_table):
        self.unit = unit
        self.corner = corner
        self.inputs = input_table
        self.tails = tail_table
        self.width = unit["finger_w_um"]
        input_table.check_width(self.width)
        tail_table.check_width(self.width)
        self.target = unit["tail_vds_v"][corner]

    def _input(self, vgs, vds, vsb):
        # A finger steered fully off asks for a VGS under the grid, where its current is nil anyway
        return self.inputs.lookup("id", self.unit["input_l_um"], vds, vsb, vgs=np.maximum(vgs, 0.0))

    def _tail(self, gate, vds):
        return self.tails.lookup("id", self.unit["tail_l_um"], vds, 0.0, vgs=gate)

    def bias(self, current_ua):
        """Input common-mode level and tail gate: the replica finger and the servoed tail finger."""
        replica, tail_finger = bench.bias_currents(self.unit, current_ua)
        axis = self.inputs.axes["vgs"]

        def diode(vgs):
            return float(self._input(vgs, vgs, self.target)) - replica

        low, high = max(axis[0], self.inputs.axes["vds"][0]), axis[-1]
        if diode(low) > 0 or diode(high) < 0:
            raise PredictionError(f"{self.corner}: no replica level carries {replica * 1e9:.1f} nA in the grid")
        level = self.target + brentq(diode, low, high, xtol=1e-7)
        gate = self.tails.vgs(self.unit["tail_l_um"], self.target, 0.0, id_w=tail_finger / self.width * 1e6)
        return level, gate

    def _pair(self, level, gate, big_gate, small_gate):
        """Common source and the big and small devices' currents of one pair, solved at every input."""
        big = self.unit["ratio"] * self.unit["small_fingers"]
        small = self.unit["small_fingers"]
        low = np.full(big_gate.shape, LEAST_EDGE_V)
        high = np.full(big_gate.shape, min(level - LEAST_EDGE_V, self.inputs.axes["vsb"][-1]))

        def excess(source):
            drain = level - source
            return (big * self._input(big_gate - source, drain, source)
                    + small * self._input(small_gate - source, drain, source)
                    - self.unit["tail_fingers"] * self._tail(gate, source))

        below, above = excess(low), excess(high)
        if np.any(below < 0) or np.any(above > 0):
            raise PredictionError(f"{self.corner}: a pair's common source leaves {low[0]:g} to {high[0]:.3f} V")
        # False position with the Illinois halving keeps the bracket of bisection and meets its 1e-15 V in
        # about 12 steps where bisection needs 48
        kept = np.zeros(low.shape)
        for _ in range(FALSE_POSITION_STEPS):
            span = below - above
            source = np.where(span > 0, (high * below - low * above) / np.where(span > 0, span, 1.0), (low + high) / 2)
            found = excess(source)
            rising = found > 0
            low, below = np.where(rising, source, low), np.where(rising, found, below)
            high, above = np.where(rising, high, source), np.where(rising, above, found)
            above = np.where(rising & (kept > 0), above / 2, above)
            below = np.where(~rising & (kept < 0), below / 2, below)
            kept = np.where(rising, 1.0, -1.0)
        drain = level - source
        return source, big * self._input(big_gate - source, drain, source), \
            small * self._input(small_gate - source, drain, source)

    def transfer(self, current_ua, span=SWEEP_V, step=STEP_V, bias=None):
        """Differential input and output current, with the outputs held at the input level as in gm_dc.

        The current is I(OUTN) - I(OUTP), the sign that gm_dc's i(vop) - i(von) reads. bias gives the
        level and tail gate of another cell, for a variant that shares the units' bias."""
        level, gate = bias or self.bias(current_ua)
        count = round(2 * span / step) + 1
        difference = np.round(np.linspace(-span, span, count), 9)
        plus, minus = level + difference / 2, level - difference / 2
        _, first_big, first_small = self._pair(level, gate, plus, minus)
        _, second_big, second_small = self._pair(level, gate, minus, plus)
        return difference, (first_big + second_small) - (first_small + second_big)

    def gm(self, current_ua):
        voltage, current = self.transfer(current_ua, span=2 * measure.BALANCE_SPAN)
        return abs(measure.balance_gm(voltage, current))

    def source_drop(self, current_ua, peak):
        """How far a pair's common source falls below its balance level at an input swing extreme, in V."""
        level, gate = self.bias(current_ua)
        high, low = np.array([level + peak / 2]), np.array([level - peak / 2])
        balance, _, _ = self._pair(level, gate, np.array([level]), np.array([level]))
        first, _, _ = self._pair(level, gate, high, low)
        second, _, _ = self._pair(level, gate, low, high)
        return float(balance[0] - min(first[0], second[0]))

    def figures(self, current_ua):
        return measure.transfer_figures(*self.transfer(current_ua), DRIVE_V)


class Trim:
    """loss_trim at one corner: a gm_unit variant on the node that it trims, biased by the units' level
    and VBN, so its tail fingers carry the units' finger current."""

    def __init__(self, trim, units_cell, found):
        self.trim = trim
        self.units_cell = units_cell
        self.corner = units_cell.corner
        self.inputs = found(trim["device"], trim["finger_w_um"])
        self.tails = found(trim["tail_device"], trim["finger_w_um"])
        variant = dict(trim, tail_vds_v=units_cell.unit["tail_vds_v"])
        self.cell = GmUnit(variant, self.corner, self.inputs, self.tails)

    def transfer(self, current_ua, span=SWEEP_V, step=STEP_V):
        return self.cell.transfer(current_ua, span, step, bias=self.units_cell.bias(current_ua))

    def conductances(self, current_ua, amplitudes=()):
        """The differential conductance it puts on the node, in S (negative): half its transconductance at
        balance (key None) and half its describing-function transconductance at each peak differential
        amplitude, all from one sweep that reaches just past the largest drive."""
        largest = max(amplitudes, default=0.0)
        span = max(2 * measure.BALANCE_SPAN, round(largest / STEP_V + 2) * STEP_V)
        voltage, current = self.transfer(current_ua, span=span)
        found = {None: -abs(measure.balance_gm(voltage, current)) / 2}
        for amplitude in amplitudes:
            found[amplitude] = -abs(measure.describing_gm(voltage, current, amplitude)) / 2
        return found

    def conductance(self, current_ua, amplitude=None):
        return self.conductances(current_ua, () if amplitude is None else (amplitude,))[amplitude]

    def operating_point(self, current_ua):
        """Its input and tail fingers at balance, and the tail current of each pair in A."""
        level, gate = self.units_cell.bias(current_ua)
        source, _, _ = self.cell._pair(level, gate, np.array([level]), np.array([level]))
        source = float(source[0])
        trim = self.trim
        devices = {"trim_input": _device(self.inputs, 1, trim["input_l_um"], level - source, level - source, source),
                   "trim_tail": _device(self.tails, 1, trim["tail_l_um"], gate, source, 0.0)}
        return devices, trim["tail_fingers"] * devices["trim_tail"]["id"]


def predict_gm_unit(sizing, limits=tables.LIMITS, folder=tables.FOLDER, corner_names=None):
    """gm, Gm(160 mV)/gm and HD3 of the gm_unit at each corner's 40 MHz current."""
    unit = sizing["gm_unit"]
    _, conditions = tables.corners(limits)
    figures = {}
    for corner in list(conditions) if corner_names is None else corner_names:
        found = Tables(corner, limits, folder)
        cell = GmUnit(unit, corner, found(unit["device"], unit["finger_w_um"]),
                      found(unit["tail_device"], unit["finger_w_um"]))
        figures[corner] = cell.figures(unit["tail_ua_40mhz"][corner])
    return figures


# SIZING

class SizingRefused(RuntimeError):
    """A specification that misses a budget: the budget's name and the shortfall."""

    def __init__(self, budget, message):
        super().__init__(f"budget {budget}: {message}")
        self.budget = budget


def worst(values, pick=min):
    """The corner (or point) of a mapping whose value is least, or greatest with pick=max, and that value."""
    if not values:
        raise PredictionError("no values to pick the worst from")
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


@lru_cache(maxsize=None)
def mim_per_area(kit, cap):
    """Area capacitance in F/um2 and the width and length added to the drawn sides (um) of cap_mim_m3_1."""
    name = {"nominal": "nom", "high": "high", "low": "low"}.get(cap)
    if name is None:
        raise PredictionError(f"no MIM parameters for the {cap!r} capacitor corner")
    path = spice.library_path(kit).parent / "continuous" / f"parameters_cap_{name}.spice"
    if not path.is_file():
        raise PredictionError(f"{path}: the kit's capacitor parameters are missing")
    text = path.read_text()
    found = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{key}\s*=\s*\{{\s*([-+\deE.]+)\s*\+\s*corner_factor\s*\*\s*([-+\deE.]+)\s*\}}",
                          text, re.M)
        if not match:
            raise PredictionError(f"{path}: cannot read {key}")
        found[key] = float(match.group(1)) + float(match.group(2))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim(kit, cap, width, length):
    """Capacitance of one cap_mim_m3_1 in F, as the kit's model computes it at this capacitor corner."""
    per_area, grown = mim_per_area(kit, cap)
    return per_area * (width + grown) * (length + grown)


def mim_side(kit, cap, capacitance):
    """Side in um of a square cap_mim_m3_1 of this capacitance."""
    per_area, grown = mim_per_area(kit, cap)
    return math.sqrt(capacitance / per_area) - grown


class Tables:
    """The device tables at one corner, found by model and finger width."""

    def __init__(self, corner, limits=tables.LIMITS, folder=tables.FOLDER):
        self.corner = corner
        self.limits = limits
        self.folder = folder
        self._found = {}

    def __call__(self, model, width):
        if (model, width) not in self._found:
            self._found[model, width] = tables.load(tables.find(model, width), self.corner, self.limits, self.folder)
        return self._found[model, width]


def _device(table, fingers, length, vgs, vds, vsb):
    """The figures of a group of identical fingers at one bias point, per group."""
    figures = {name: table.lookup(name, length, vds, vsb, vgs=vgs) for name in
               ("id", "gm", "gds", "gmb", "vdsat", "cgg", "cgs", "cdd")}
    group = {name: value * fingers for name, value in figures.items() if name != "vdsat"}
    group.update(vgs=vgs, vds=vds, vsb=vsb, vdsat=figures["vdsat"], fingers=fingers, length=length,
                 width=table.width, model=table.model)
    return group


def doublet_share(ratio, follow):
    """Fingers' worth of a doublet pair's (R + 1) fingers that a wire feels when a share follow of the
    pair's swing is taken up by its common source: a gate's cgs, or a drain's gds."""
    return (ratio + 1) - follow * (ratio - 1) ** 2 / (ratio + 1)


def _solve(function, low, high, what):
    if function(low) * function(high) > 0:
        raise PredictionError(f"{what}: no solution between {low:.3f} and {high:.3f} V")
    return brentq(function, low, high, xtol=1e-7)


class Node:
    """One integrator at one corner: its operating point, capacitance and loss from the tables."""

    def __init__(self, sizing, corner, conditions, kit, found, wiring_ff=0.0, load_ff=20.0, input_ff=0.0):
        self.sizing = sizing
        self.corner = corner
        self.vdd = conditions["vdd"]
        self.cap = conditions["cap"]
        self.kit = kit
        self.found = found
        self.wiring = wiring_ff * 1e-15
        self.input_wiring = input_ff * 1e-15
        self.pin = load_ff * 1e-15
        unit = sizing["gm_unit"]
        self.unit = unit
        self.cell = GmUnit(unit, corner, found(unit["device"], unit["finger_w_um"]),
                           found(unit["tail_device"], unit["finger_w_um"]))
        self.units = sizing["integrator"]["units"]
        self.trim = Trim(sizing["loss_trim"], self.cell, found) if "loss_trim" in sizing else None
        self.conditions = conditions
        self.wiring_ff, self.load_ff, self.input_ff = wiring_ff, load_ff, input_ff

    def with_sizing(self, sizing):
        """The same node at the same corner with other sizes."""
        return Node(sizing, self.corner, self.conditions, self.kit, self.found, self.wiring_ff, self.load_ff,
                    self.input_ff)

    def operating_point(self, current_ua):
        """Every biased device of the integrator at balance, with the node voltages."""
        unit, load = self.unit, self.sizing["node_load"]
        level, gate = self.cell.bias(current_ua)
        source, _, _ = self.cell._pair(level, gate, np.array([level]), np.array([level]))
        source = float(source[0])
        devices = {}
        inputs = self.found(unit["device"], unit["finger_w_um"])
        tails = self.found(unit["tail_device"], unit["finger_w_um"])
        devices["input"] = _device(inputs, 1, unit["input_l_um"], level - source, level - source, source)
        devices["tail"] = _device(tails, 1, unit["tail_l_um"], gate, source, 0.0)
        trim_current = 0.0
        if self.trim:
            trim_devices, trim_current = self.trim.operating_point(current_ua)
            devices.update(trim_devices)
        wire = self.units * current_ua * 1e-6 + trim_current

        loads = self.found(load["load_device"], load["load_w_um"])
        vsd = self.vdd - level
        vsg = loads.vgs(load["load_l_um"], vsd, 0.0, id_w=wire / load["load_fingers"] / load["load_w_um"] * 1e6)
        devices["load"] = _device(loads, 1, load["load_l_um"], vsg, vsd, 0.0)
        common = self.vdd - vsg

        senses = self.found(load["sense_device"], load["sense_w_um"])
        mirrors = self.found(load["mirror_device"], load["mirror_w_um"])
        sinks = self.found(load["sink_device"], load["sink_w_um"])
        sense_tail = tails.lookup("id", unit["tail_l_um"], unit["tail_vds_v"][self.corner], 0.0, vgs=gate)
        diode = self.vdd - 0.4
        for _ in range(6):
            tail_current = load["sense_tail_fingers"] * sense_tail
            half = tail_current / 2 / load["sense_fingers"]
            drain = diode

            def sense(node):
                return senses.lookup("id", load["sense_l_um"], max(drain - node, 0.05), node, vgs=level - node) - half

            node = _solve(sense, 0.03, min(level - 0.05, 0.5), f"{self.corner}: sense pair source")
            sense_tail = tails.lookup("id", unit["tail_l_um"], node, 0.0, vgs=gate)
            each = tail_current / load["mirror_fingers"]
            top = _solve(lambda v: mirrors.lookup("id", load["mirror_l_um"], v, 0.0, vgs=v) - each, DIODE_LOW_V, 1.3,
                         f"{self.corner}: mirror diode")
            diode = self.vdd - top
        sink = _solve(lambda v: sinks.lookup("id", load["sink_l_um"], v, 0.0, vgs=v) - tail_current / load["sink_fingers"],
                      DIODE_LOW_V, 1.3, f"{self.corner}: sink diode")
        devices["sense"] = _device(senses, 1, load["sense_l_um"], level - node, drain - node, node)
        devices["sense_tail"] = _device(tails, 1, unit["tail_l_um"], gate, node, 0.0)
        devices["mirror_diode"] = _device(mirrors, 1, load["mirror_l_um"], top, top, 0.0)
        devices["mirror_to_g"] = _device(mirrors, 1, load["mirror_l_um"], top, self.vdd - common, 0.0)
        devices["mirror_to_m"] = _device(mirrors, 1, load["mirror_l_um"], top, self.vdd - sink, 0.0)
        devices["sink_diode"] = _device(sinks, 1, load["sink_l_um"], sink, sink, 0.0)
        devices["sink_from_g"] = _device(sinks, 1, load["sink_l_um"], sink, common, 0.0)
        voltages = {"level": level, "vbn": gate, "source": source, "g": common, "s": diode, "f": diode,
                    "m": sink, "ta": node}
        return devices, voltages

    def capacitance(self, current_ua, extracted=False, devices=None):
        """The node's differential capacitance and its parts, in F.

        A grounded capacitance on each wire counts half; the floating MIM pair counts whole. The next
        stage's gates and phase MIMs count only in the share that the doublet's common source leaves
        them. The extracted node adds its own wiring and the next stage's input wiring."""
        unit, load = self.unit, self.sizing["node_load"]
        devices = devices or self.operating_point(current_ua)[0]
        ratio, small = unit["ratio"], unit["small_fingers"]
        fingers = (ratio + 1) * small
        follow = devices["input"]["gm"] / (devices["input"]["gm"] + devices["input"]["gmb"])
        share = doublet_share(ratio, follow)
        gate = fingers * (devices["input"]["cgg"] - devices["input"]["cgs"]) + small * share * devices["input"]["cgs"]
        # Each wire carries one phase MIM to the common source that follows it
        side = unit["phase_mim_um"]
        gate += mim(self.kit, self.cap, side, side) * (1 - follow * (ratio - 1) / (ratio + 1))
        sense = devices["sense"]
        sense_follow = sense["gm"] / (sense["gm"] + sense["gmb"]) / 2
        wire = {
            "unit_drains": self.units * fingers * devices["input"]["cdd"],
            "next_gates": self.units * gate,
            "loads": load["load_fingers"] * devices["load"]["cdd"],
            "sense_gate": load["sense_fingers"] * (sense["cgg"] - sense_follow * sense["cgs"]),
            "miller": mim(self.kit, self.cap, load["miller_w_um"], load["miller_l_um"]),
            "pin": self.pin,
        }
        if self.trim:
            wire["trim"] = self._trim_share(devices, "cgs", "cgg") + self._trim_fingers() * devices["trim_input"]["cdd"]
        parts = {name: value / 2 for name, value in wire.items()}
        integrator = self.sizing["integrator"]
        parts["floating"] = 2 * mim(self.kit, self.cap, integrator["mim_w_um"], integrator["mim_l_um"])
        parts["wiring"] = self.wiring if extracted else 0.0
        parts["input_wiring"] = self.input_wiring if extracted else 0.0
        return sum(parts.values()), parts

    def loss(self, current_ua, devices=None):
        """The node's differential loss conductance in S, half of each wire's conductance.

        In a doublet the big and small drains of a pair swing apart, so the common source moves and
        the units' share of the loss is well below the sum of their fingers' gds."""
        unit, load = self.unit, self.sizing["node_load"]
        devices = devices or self.operating_point(current_ua)[0]
        ratio, small = unit["ratio"], unit["small_fingers"]
        # A drain's gds current lifts its common source, which the pair's other fingers feel back
        pulled = (devices["input"]["gm"] + devices["input"]["gmb"]) * (ratio + 1) * small
        follow = pulled / (pulled + unit["tail_fingers"] * devices["tail"]["gds"])
        share = doublet_share(ratio, follow)
        wire = self.units * small * share * devices["input"]["gds"] + load["load_fingers"] * devices["load"]["gds"]
        if self.trim:
            wire += self._trim_share(devices, "gds")
        return wire / 2

    def _trim_fingers(self):
        return (self.trim.trim["ratio"] + 1) * self.trim.trim["small_fingers"]

    def _trim_share(self, devices, name, total=None):
        """What loss_trim's fingers on one wire put on it through the share that its common sources leave:
        the gates' capacitance (name cgs, total cgg) or the drains' conductance (name gds)."""
        trim, device, tail = self.trim.trim, devices["trim_input"], devices["trim_tail"]
        ratio, small = trim["ratio"], trim["small_fingers"]
        pulled = (device["gm"] + device["gmb"]) * (ratio + 1) * small
        if total:
            follow = device["gm"] / (device["gm"] + device["gmb"])
        else:
            follow = pulled / (pulled + trim["tail_fingers"] * tail["gds"])
        share = doublet_share(ratio, follow)
        found = small * share * device[name]
        if total:
            found += self._trim_fingers() * (device[total] - device[name])
        return found

    def supply(self, current_ua, devices=None):
        """Current from VDD of the integrator at balance, in A: the units' tails and the common-mode amplifier."""
        load = self.sizing["node_load"]
        devices = devices or self.operating_point(current_ua)[0]
        amplifier = 2 * load["sense_tail_fingers"] * devices["sense_tail"]["id"] \
            + load["mirror_fingers"] * (devices["mirror_to_g"]["id"] + devices["mirror_to_m"]["id"])
        trim = 2 * self.trim.trim["tail_fingers"] * devices["trim_tail"]["id"] if self.trim else 0.0
        return 2 * self.units * current_ua * 1e-6 + trim + amplifier


# GM_UNIT AND NODE_LOAD SIZING

LINEARITY_CORNERS = ("tt", "ss_cold_low")
AMPLIFIER = ("sense", "sense_tail", "mirror_diode", "mirror_to_g", "mirror_to_m", "sink_diode", "sink_from_g")
DENSITY_STEP = 0.02   # uA/um, the scan of the 40 MHz density before it is refined
DENSITY_RANGE = (0.3, 1.5)
REFINEMENTS = 6
MOST_FINGERS = 512


def swing(spec):
    """Peak differential swing of a node and its share on each wire, in V, at the top of the design window."""
    peak = spec["oscillator"]["amplitude_mvpp"][1] / 2e3
    return peak, peak / 2


def pair_width(unit, ratio=None):
    return ((ratio or unit["ratio"]) + 1) * unit["small_fingers"] * unit["finger_w_um"]


def tail_vdsat(table, unit, fingers, current_ua, vds):
    """vdsat of the tail fingers carrying a pair's current at this drain-source voltage."""
    density = current_ua / fingers / unit["finger_w_um"]
    gate = table.vgs(unit["tail_l_um"], vds, 0.0, id_w=density)
    return table.lookup("vdsat", unit["tail_l_um"], vds, 0.0, vgs=gate)


def size_tail_fingers(unit, spec, found, current_ua):
    """The least tail, in whole rows of fingers, whose vdsat at the IABC-max current meets the budget everywhere."""
    headroom = spec["budget"]["headroom"]
    limit = headroom["tail_vdsat_max_mv"] / 1e3
    vds = limit + (headroom["margin_mv"] + headroom["guard_mv"]) / 1e3
    step = unit["tail_finger_step"]
    for fingers in range(step, MOST_FINGERS + 1, step):
        found_vdsat = {corner: tail_vdsat(tables_at(unit["tail_device"], unit["finger_w_um"]), unit, fingers,
                                          current_ua, vds) for corner, tables_at in found.items()}
        corner, greatest = worst(found_vdsat, max)
        if greatest <= limit:
            return fingers, found_vdsat
    raise SizingRefused("headroom", f"the tails' vdsat at {current_ua:g} uA is {greatest * 1e3:.0f} mV at {corner} "
                                    f"with {MOST_FINGERS} fingers, against at most {limit * 1e3:.0f} mV")


def size_tail_targets(unit, spec, found, current_ua):
    """Each corner's drain-source target of the tails: vdsat at the IABC-max current, the common source's
    drop at a swing extreme, the headroom margin and its guard, rounded up to 5 mV."""
    headroom = spec["budget"]["headroom"]
    kept = (headroom["margin_mv"] + headroom["guard_mv"]) / 1e3
    peak, _ = swing(spec)
    targets, parts = {}, {}
    for corner, tables_at in found.items():
        inputs = tables_at(unit["device"], unit["finger_w_um"])
        tails = tables_at(unit["tail_device"], unit["finger_w_um"])
        target = headroom["tail_vdsat_max_mv"] / 1e3 + kept + 0.04
        for _ in range(2):
            vdsat = tail_vdsat(tails, unit, unit["tail_fingers"], current_ua, target)
            trial = dict(unit, tail_vds_v={corner: target})
            drop = GmUnit(trial, corner, inputs, tails).source_drop(current_ua, peak)
            target = vdsat + drop + kept
        targets[corner] = math.ceil(round(target * 200, 6)) / 200
        parts[corner] = {"vdsat_v": vdsat, "drop_v": drop}
    return targets, parts


def linearity_margin(figures, spec):
    """How much of the linearity budget a unit leaves, as a fraction: 1 is perfect, 0 is on the budget."""
    budget = spec["budget"]["linearity"]
    return min(1 - figures["hd3_pct"] / budget["hd3_max_pct"],
               1 - abs(figures["gm_ratio"] - 1) / budget["gm_ratio_tolerance"])


def size_density(unit, spec, found, current_max_ua):
    """The least 40 MHz density (uA/um) at which the unit keeps the held-back share of the linearity budget
    at tt and ss_cold_low, there and at the IABC-max current; None when the IABC-max point already fails."""
    held = spec["budget"]["linearity"]["held_back"]
    width = pair_width(unit)
    cells = {corner: GmUnit(unit, corner, found[corner](unit["device"], unit["finger_w_um"]),
                            found[corner](unit["tail_device"], unit["finger_w_um"])) for corner in LINEARITY_CORNERS}

    def margin(density):
        return worst({corner: linearity_margin(cell.figures(density * width), spec)
                      for corner, cell in cells.items()})

    top = margin(current_max_ua / width)
    if top[1] < held:
        return None, top
    below = None
    for density in np.arange(DENSITY_RANGE[0], DENSITY_RANGE[1] + 1e-9, DENSITY_STEP):
        if margin(density)[1] >= held:
            break
        below = density
    else:
        return None, top
    if below is None:
        return float(density), top
    above = density
    for _ in range(REFINEMENTS):
        middle = (below + above) / 2
        if margin(middle)[1] >= held:
            above = middle
        else:
            below = middle
    return float(above), top


def load_vdsat(table, load, fingers, wire_ua, vsd):
    """vdsat of a load of this many fingers carrying a wire's current at this source-drain voltage."""
    gate = table.vgs(load["load_l_um"], vsd, 0.0, id_w=wire_ua / fingers / load["load_w_um"])
    return table.lookup("vdsat", load["load_l_um"], vsd, 0.0, vgs=gate)


def size_load_fingers(sizing, spec, found, conditions, current_max_ua):
    """The least load, in steps of fingers, that keeps the headroom margin and its guard at the IABC-max
    current with its wire at the high swing extreme, at every corner."""
    unit, load = sizing["gm_unit"], sizing["node_load"]
    headroom = spec["budget"]["headroom"]
    kept = (headroom["margin_mv"] + headroom["guard_mv"]) / 1e3
    _, wire_swing = swing(spec)
    wire = sizing["integrator"]["units"] * current_max_ua
    points = {}
    for corner, tables_at in found.items():
        cell = GmUnit(unit, corner, tables_at(unit["device"], unit["finger_w_um"]),
                      tables_at(unit["tail_device"], unit["finger_w_um"]))
        points[corner] = conditions[corner]["vdd"] - cell.bias(current_max_ua)[0] - wire_swing
    step = load["load_finger_step"]
    for fingers in range(step, MOST_FINGERS + 1, step):
        short = {}
        for corner, vsd in points.items():
            loads = found[corner](load["load_device"], load["load_w_um"])
            try:
                short[corner] = vsd - load_vdsat(loads, load, fingers, wire, vsd) - kept
            except tables.TableError:
                # A count so small that its density lies above the grid cannot hold the current
                short[corner] = -math.inf
        corner, least = worst(short)
        if least >= 0:
            return fingers
    raise SizingRefused("headroom", f"the loads cannot keep {kept * 1e3:.0f} mV over vdsat at {corner} with "
                                    f"{MOST_FINGERS} fingers; {-least * 1e3:.0f} mV short")

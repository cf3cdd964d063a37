import numpy as np
from scipy.optimize import brentq

from . import bench, measure, tables

SWEEP_V = 0.25      # the gm_dc bench's input sweep, +/-
STEP_V = 0.002
DRIVE_V = 0.16      # peak differential drive of the describing-function figures
BISECTIONS = 48
LEAST_EDGE_V = 0.03  # keeps the common source inside the tables' VDS and VSB grids


class PredictionError(RuntimeError):
    """A prediction that the tables cannot make."""


def capacitance_factor(unit, corner, conditions):
    """The corner's factor on the typical gm, from its capacitor corner and the rule in the sizing file."""
    rule = unit.get("capacitance_factor")
    if not isinstance(rule, dict):
        raise PredictionError("[gm_unit.capacitance_factor] is missing from the sizing file")
    cap = conditions[corner]["cap"]
    if cap == "nominal":
        return 1.0
    if cap not in rule:
        raise PredictionError(f"[gm_unit.capacitance_factor] has no factor for the {cap} capacitor corner")
    return float(rule[cap])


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
        return self.inputs.lookup("id", self.unit["input_l_um"], vds, vsb, vgs=vgs)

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

        if np.any(excess(low) < 0) or np.any(excess(high) > 0):
            raise PredictionError(f"{self.corner}: a pair's common source leaves {low[0]:g} to {high[0]:.3f} V")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            rising = excess(middle) > 0
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        source = (low + high) / 2
        drain = level - source
        return source, big * self._input(big_gate - source, drain, source), \
            small * self._input(small_gate - source, drain, source)

    def transfer(self, current_ua, span=SWEEP_V, step=STEP_V):
        """Differential input and output current, with the outputs held at the input level as in gm_dc.

        The current is I(OUTN) - I(OUTP), the sign that gm_dc's i(vop) - i(von) reads."""
        level, gate = self.bias(current_ua)
        count = round(2 * span / step) + 1
        difference = np.round(np.linspace(-span, span, count), 9)
        plus, minus = level + difference / 2, level - difference / 2
        _, first_big, first_small = self._pair(level, gate, plus, minus)
        _, second_big, second_small = self._pair(level, gate, minus, plus)
        return difference, (first_big + second_small) - (first_small + second_big)

    def gm(self, current_ua):
        voltage, current = self.transfer(current_ua, span=2 * measure.BALANCE_SPAN)
        return abs(measure.balance_gm(voltage, current))

    def figures(self, current_ua):
        return measure.transfer_figures(*self.transfer(current_ua), DRIVE_V)

    def current_for(self, gm, low_ua, high_ua):
        """The pair's tail current that gives this gm at balance."""
        def error(current):
            return self.gm(current) - gm

        if error(low_ua) > 0 or error(high_ua) < 0:
            raise PredictionError(f"{self.corner}: {gm * 1e6:.1f} uS needs a tail current outside "
                                  f"{low_ua:g} to {high_ua:g} uA")
        return brentq(error, low_ua, high_ua, xtol=1e-3)


def predict_gm_unit(sizing, limits=tables.LIMITS, folder=tables.FOLDER, corner_names=None):
    """gm, Gm(160 mV)/gm and HD3 at each corner's 40 MHz current, and the 40 MHz currents recomputed."""
    unit = sizing["gm_unit"]
    _, conditions = tables.corners(limits)
    corner_names = list(conditions) if corner_names is None else corner_names
    if "tt" not in conditions:
        raise PredictionError(f"{limits}: the 40 MHz rule needs the typical corner tt")

    def model(corner):
        return GmUnit(unit, corner, tables.load(unit["device"], corner, limits, folder),
                      tables.load(unit["tail_device"], corner, limits, folder))

    typical = model("tt").gm(unit["tail_ua_40mhz"]["tt"])
    found = {}
    for corner in corner_names:
        cell = model(corner)
        given = unit["tail_ua_40mhz"][corner]
        figures = cell.figures(given)
        needed = typical * capacitance_factor(unit, corner, conditions)
        figures["tail_ua_given"] = given
        figures["tail_ua_40mhz"] = cell.current_for(needed, given / 3, given * 3)
        found[corner] = figures
    return found

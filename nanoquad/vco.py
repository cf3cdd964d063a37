import json
import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import loss, mismatch, phase, render, spice, tables, units
from .units import PredictionError, SizingRefused, worst

LAW_POINTS = 9        # IABC points at which h_c is characterised, spaced evenly in log IABC
MOST_UNITS = 4
EXPONENT_STEP = 0.02  # relative IABC step of the local exponent
PHASE_FREQUENCY = 1e3  # Hz, the reference of the excess phase
SIDE_GRID_UM = 0.01
CURRENT_GRID_UA = 0.01
COUPLING_PASSES = 4   # deck runs that the trim's choice may take to settle
MISMATCH_CORNER = "tt"  # where the node's mismatch line is found, as the Monte Carlo rows are held


# LOOP EQUATIONS

def frequency(transconductance_1, transconductance_2, capacitance_1, capacitance_2):
    """Oscillation frequency in Hz of two integrators in a loop, omega = sqrt(gm1*gm2/(C1*C2)), equation (5) of
    "10 MHz CMOS OTA-C voltage-controlled quadrature oscillator"."""
    omega = math.sqrt(transconductance_1 * transconductance_2 / (capacitance_1 * capacitance_2))
    return omega / (2 * math.pi)


def integrator_gm(units_count, gm):
    """Transconductance that N gm_units put on a floating capacitor, which carries half of i(OUTP) - i(OUTN) (DR23)."""
    return units_count * gm / 2


class TuningLaw:
    """gm = h_c(IABC)*sqrt(IABC) of one gm_unit at one corner (equation (1) of the same paper), with h_c characterised from the
    tables at points across the IABC range; every gm and frequency the tool predicts is taken from it."""

    def __init__(self, node, iabc_range_ua, tail_per_iabc, points=LAW_POINTS):
        self.node = node
        self.tail_per_iabc = tail_per_iabc
        self.range = (iabc_range_ua[0] * 1e-6, iabc_range_ua[1] * 1e-6)
        self.iabc = np.geomspace(*self.range, points)
        found = {"hc": [], "schematic": [], "extracted": []}
        for iabc in self.iabc:
            tail = self.tail_ua(iabc)
            devices = node.operating_point(tail)[0]
            found["hc"].append(node.cell.gm(tail) / math.sqrt(iabc))
            found["schematic"].append(node.capacitance(tail, devices=devices)[0])
            found["extracted"].append(node.capacitance(tail, extracted=True, devices=devices)[0])
        axis = np.log(self.iabc)
        self.hc_values = np.array(found["hc"])
        self._splines = {name: CubicSpline(axis, np.array(values)) for name, values in found.items()}

    def tail_ua(self, iabc):
        return iabc * 1e6 * self.tail_per_iabc

    def _at(self, name, iabc):
        if not self.range[0] * (1 - 1e-9) <= iabc <= self.range[1] * (1 + 1e-9):
            raise PredictionError(f"{self.node.corner}: IABC {iabc * 1e6:.3g} uA is outside the tuning range "
                                  f"{self.range[0] * 1e6:g} to {self.range[1] * 1e6:g} uA")
        return float(self._splines[name](math.log(iabc)))

    def hc(self, iabc):
        return self._at("hc", iabc)

    def gm(self, iabc):
        return self.hc(iabc) * math.sqrt(iabc)

    def exponent(self, iabc):
        """Local exponent d(ln gm)/d(ln IABC), one-sided at the ends of the range."""
        low = max(iabc * (1 - EXPONENT_STEP), self.range[0])
        high = min(iabc * (1 + EXPONENT_STEP), self.range[1])
        return math.log(self.gm(high) / self.gm(low)) / math.log(high / low)

    def capacitance(self, iabc, extracted=True):
        return self._at("extracted" if extracted else "schematic", iabc)

    def frequency(self, iabc, extracted=True):
        transconductance = integrator_gm(self.node.units, self.gm(iabc))
        capacitance = self.capacitance(iabc, extracted)
        return frequency(transconductance, transconductance, capacitance, capacitance)

    def iabc_for(self, target_hz, extracted=True):
        """The IABC that gives this frequency, or a refusal of the tuning budget when the range cannot reach it."""
        low, high = self.frequency(self.range[0], extracted), self.frequency(self.range[1], extracted)
        if not low <= target_hz <= high:
            raise SizingRefused("tuning", f"{self.node.corner}: {target_hz / 1e6:g} MHz lies outside "
                                          f"{low / 1e6:.1f} to {high / 1e6:.1f} MHz over the IABC range")
        return brentq(lambda iabc: self.frequency(iabc, extracted) - target_hz, *self.range, xtol=1e-12)


# SIZING

def _grid(value, step, up=True):
    count = value / step
    return round((math.ceil(count - 1e-9) if up else round(count)) * step, 6)


def tuning_ratio_row(limits):
    """Least tuning ratio that the limits file's tuning_ratio row asks for, or None."""
    data = tomllib.loads(Path(limits).read_text())
    for row in data.get("spec", []):
        if row.get("name") == "tuning_ratio" and "min" in row:
            return float(row["min"])
    return None


class Sizer:
    """Sizes the gm_unit, node_load, integrators and loss_trim of a specification at every corner."""

    def __init__(self, spec, limits=None, folder=tables.FOLDER):
        self.spec = spec
        self.limits = Path(limits or spec["limits"])
        self.kit, self.conditions = tables.corners(self.limits)
        if self.kit != spec["kit"]:
            raise PredictionError(f"{spec['path']} is for kit {spec['kit']!r} but {self.limits} is for {self.kit!r}")
        for corner in units.LINEARITY_CORNERS:
            if corner not in self.conditions:
                raise PredictionError(f"{self.limits}: the sizing needs corner {corner}")
        self.found = {corner: units.Tables(corner, self.limits, folder) for corner in self.conditions}
        self.frequency = spec["oscillator"]["frequency_mhz"] * 1e6
        self.iabc_range = spec["oscillator"]["iabc_ua"]
        self.tail_per_iabc = spec["gm_unit"]["tail_per_iabc"]
        self.tail_max = self.iabc_range[1] * self.tail_per_iabc
        self.wiring = spec["wiring"]
        self.layout = {}  # at each corner and point, the conductance in S that the extracted layout adds
        self.notes = []

    def node(self, sizing, corner):
        return units.Node(sizing, corner, self.conditions[corner], self.kit, self.found[corner],
                          self.wiring["node_ff"], self.spec["oscillator"]["load_ff"], self.wiring["input_ff"])

    def law(self, sizing, corner):
        return TuningLaw(self.node(sizing, corner), self.iabc_range, self.tail_per_iabc)

    def _draft(self, units_count, ratio):
        """A sizing with this unit count and ratio, the 40 MHz point still at the tt current of the least MIM."""
        spec = self.spec
        unit = {key: value for key, value in spec["gm_unit"].items() if key not in ("ratios", "tail_finger_step",
                                                                                   "tail_per_iabc")}
        unit["ratio"] = ratio
        unit["phase_mim_um"] = render.LEAST_MIM_UM
        draft_unit = dict(unit, tail_finger_step=spec["gm_unit"]["tail_finger_step"])
        unit["tail_fingers"], _ = units.size_tail_fingers(draft_unit, spec, self.found, self.tail_max)
        unit["tail_vds_v"], _ = units.size_tail_targets(unit, spec, self.found, self.tail_max)
        density, top = units.size_density(unit, spec, self.found, self.tail_max)
        if density is None:
            return None, top
        least = spec["integrator"]["least_mim_um"]
        load = {key: value for key, value in spec["node_load"].items() if key != "load_finger_step"}
        sizing = {"kit": self.kit, "gm_unit": unit, "node_load": load,
                  "integrator": {"units": units_count, "mim_w_um": least, "mim_l_um": least},
                  "loss_trim": loss.trim_sizing(spec, unit, 1)}
        load["load_fingers"] = units.size_load_fingers(
            dict(sizing, node_load=dict(load, load_finger_step=spec["node_load"]["load_finger_step"])),
            spec, self.found, self.conditions, self.tail_max)
        law = self.law(sizing, "tt")
        floor = law.tail_ua(law.iabc_for(self.frequency)) / units.pair_width(unit)
        return {"sizing": sizing, "linear": density, "floor": floor, "top": top, "law": law}, top

    def _choose(self, units_count):
        drafts, tops = [], {}
        for ratio in self.spec["gm_unit"]["ratios"]:
            draft, top = self._draft(units_count, ratio)
            tops[ratio] = top
            if draft:
                width = units.pair_width(draft["sizing"]["gm_unit"])
                draft["current"] = max(draft["linear"], draft["floor"]) * width
                drafts.append(draft)
        if not drafts:
            ratio, (corner, margin) = max(tops.items(), key=lambda item: item[1][1])
            held = self.spec["budget"]["linearity"]["held_back"]
            raise SizingRefused("linearity", f"no ratio keeps {held:.0%} of the budget at the IABC-max current; "
                                             f"the best, ratio {ratio}, keeps {margin:.0%} at {corner}")
        return min(drafts, key=lambda draft: draft["current"])

    def _capacitor(self, draft):
        """Grows the floating MIM when linearity, not the node's own capacitance, sets the tt current."""
        sizing = draft["sizing"]
        if draft["linear"] <= draft["floor"]:
            return sizing
        law, current = draft["law"], draft["current"]
        transconductance = integrator_gm(law.node.units, law.gm(current / self.tail_per_iabc * 1e-6))
        # The capacitance at which equation (5) gives the target, found through the same function
        needed = frequency(transconductance, transconductance, 1.0, 1.0) / self.frequency
        total, parts = law.node.capacitance(current, extracted=True)
        floating = needed - (total - parts["floating"])
        side = _grid(units.mim_side(self.kit, self.conditions["tt"]["cap"], floating / 2), SIDE_GRID_UM)
        sizing["integrator"]["mim_w_um"] = sizing["integrator"]["mim_l_um"] = side
        return sizing

    def size(self, run_folder=Path("build/size"), workers=None):
        """The sizing and the laws at every corner; a budget that cannot be met raises SizingRefused.

        The phase MIMs load the node that drives the unit, so the 40 MHz currents are found again
        once the MIMs are sized at the first currents."""
        refusal = None
        for units_count in range(1, MOST_UNITS + 1):
            try:
                draft = self._choose(units_count)
                sizing = self._capacitor(draft)
                laws, points = self._points(sizing)
                self._currents(sizing, laws, points)
                side, _ = phase.size_capacitor(sizing, self.conditions, self.kit,
                                               Path(run_folder) / f"capacitor_{units_count}", self.frequency,
                                               self.spec["budget"]["phase"]["unit_deg"], workers)
                sizing["gm_unit"]["phase_mim_um"] = side
                laws, points = self._points(sizing)
            except SizingRefused as error:
                if error.budget != "tuning":
                    raise
                refusal = error
                self.notes.append(f"{units_count} unit(s) per integrator: {error}")
                continue
            break
        else:
            raise refusal
        self._currents(sizing, laws, points)
        return sizing, laws, draft

    def _points(self, sizing):
        laws = {corner: self.law(sizing, corner) for corner in self.conditions}
        points = {corner: law.iabc_for(self.frequency) for corner, law in laws.items()}
        check_tuning(self.spec, self.limits, self.frequency, laws)
        return laws, points

    def _currents(self, sizing, laws, points):
        """Each corner's 40 MHz currents, the tuning range and the wiring it assumed, into the sizing."""
        unit = sizing["gm_unit"]
        width = units.pair_width(unit)
        unit["tail_ua_40mhz"] = {corner: _grid(laws[corner].tail_ua(iabc), CURRENT_GRID_UA, up=False)
                                 for corner, iabc in points.items()}
        unit["tail_ua_max"] = {corner: self.tail_max for corner in self.conditions}
        unit["density_40mhz_ua_per_um"] = round(unit["tail_ua_40mhz"]["tt"] / width, 4)
        unit["density_max_ua_per_um"] = round(self.tail_max / width, 4)
        sizing["tuning"] = {"iabc_ua_min": self.iabc_range[0], "iabc_ua_max": self.iabc_range[1],
                            "tail_per_iabc": self.tail_per_iabc,
                            "iabc_ua_40mhz": {corner: round(iabc * 1e6, 3) for corner, iabc in points.items()}}
        sizing["wiring"] = {key: dict(value) if isinstance(value, dict) else value
                            for key, value in self.wiring.items()}

    def node_points(self, sizing, laws):
        """Each corner's pair tail current and integrator transconductance at IABC min, 40 MHz and IABC max."""
        found = {}
        for corner, law in laws.items():
            tail = sizing["gm_unit"]["tail_ua_40mhz"][corner]
            currents = {"min": law.range[0], "40mhz": tail / self.tail_per_iabc * 1e-6, "max": law.range[1]}
            found[corner] = {point: (law.tail_ua(iabc), integrator_gm(law.node.units, law.gm(iabc)))
                             for point, iabc in currents.items()}
        return found

    def layout_points(self, sizing, laws):
        """Each corner's pair tail current and oscillation frequency at IABC min, 40 MHz and IABC max."""
        tails = {corner: sizing["gm_unit"]["tail_ua_40mhz"][corner] for corner in laws}
        return {corner: {"min": (law.tail_ua(law.range[0]), law.frequency(law.range[0])),
                         "40mhz": (tails[corner], self.frequency),
                         "max": (law.tail_ua(law.range[1]), law.frequency(law.range[1]))}
                for corner, law in laws.items()}

    def size_trim(self, sizing, laws, excess_phase, around=None):
        """The trim, with the 40 MHz currents found again when it moves; the node figures."""
        nodes = {corner: law.node for corner, law in laws.items()}
        (length, fingers), figures = loss.size_trim(sizing, nodes, self.node_points(sizing, laws), self.spec,
                                                    excess_phase, around, self.layout)
        trim = sizing["loss_trim"]
        if (length, fingers) != (trim["input_l_um"], trim["tail_fingers"]):
            trim["input_l_um"], trim["tail_fingers"] = length, fingers
            laws, points = self._points(sizing)
            self._currents(sizing, laws, points)
            found = self.node_points(sizing, laws)
            figures = {corner: loss.node_figures(law.node, found[corner], self.spec, excess_phase[corner],
                                                 self.layout.get(corner))
                       for corner, law in laws.items()}
        trim["window_pct"] = [round(value, 2) for value in loss.check_window(figures, self.spec)]
        return laws, figures


# TUNING

def check_tuning(spec, limits, frequency_hz, laws):
    """Refuses a tuning range that does not hold the design frequency with the margin at each end, or a
    tuning ratio under the limits file's with the same margin."""
    margin = 1 + spec["budget"]["tuning"]["margin_pct"] / 100
    least_ratio = tuning_ratio_row(limits)
    for corner, law in laws.items():
        low, high = law.frequency(law.range[0]), law.frequency(law.range[1])
        if high < frequency_hz * margin or low > frequency_hz / margin:
            raise SizingRefused("tuning", f"{corner}: the IABC range reaches {low / 1e6:.1f} to {high / 1e6:.1f} "
                                          f"MHz, which does not hold {frequency_hz / 1e6:g} MHz with "
                                          f"{margin - 1:.0%} to spare at each end")
        if least_ratio and high / low < least_ratio * margin:
            raise SizingRefused("tuning", f"{corner}: tuning ratio {high / low:.2f} against at least "
                                          f"{least_ratio * margin:.2f}; {least_ratio * margin - high / low:.2f} short")


# PREDICTIONS

class Predictor:
    """Every predicted figure of a sizing at each corner, from the sizer's tables, conditions and the
    layout's share of the node that its trim step found."""

    def __init__(self, sizer):
        self.spec = sizer.spec
        self.conditions = sizer.conditions
        self.found = sizer.found
        self.frequency = sizer.frequency
        self.tail_max = sizer.tail_max
        self.tail_per_iabc = sizer.tail_per_iabc
        self.layout = sizer.layout

    def window(self, sizing, corner, node, tail_ua):
        """Common-mode window in V at one current: from the replica level (input VGS over the tail target)
        up to the supply less the loads' vdsat and a wire's swing."""
        load = sizing["node_load"]
        level = node.cell.bias(tail_ua)[0]
        _, wire_swing = units.swing(self.spec)
        vsd = self.conditions[corner]["vdd"] - level - wire_swing
        loads = self.found[corner](load["load_device"], load["load_w_um"])
        vdsat = units.load_vdsat(loads, load, load["load_fingers"], node.units * tail_ua, vsd)
        return {"window_mv": (vsd - vdsat) * 1e3, "level_v": level, "load_vdsat_mv": vdsat * 1e3}

    def predict(self, sizing, laws):
        """Every predicted figure at each corner, at the sizing's 40 MHz currents and at both ends of the range."""
        found = {}
        for corner, law in laws.items():
            node = law.node
            tail = sizing["gm_unit"]["tail_ua_40mhz"][corner]
            iabc = tail / self.tail_per_iabc * 1e-6
            devices, voltages = node.operating_point(tail)
            extracted, parts = node.capacitance(tail, extracted=True, devices=devices)
            schematic = extracted - parts["wiring"] - parts["input_wiring"]
            net = node.loss(tail, devices=devices) + (node.trim.conductance(tail) if node.trim else 0.0)
            transconductance = integrator_gm(node.units, law.gm(iabc))
            layout = self.layout.get(corner, {}).get("40mhz", 0.0)
            angle = {name: math.degrees(math.atan((net + share) / (2 * math.pi * self.frequency * capacitance)))
                     for name, capacitance, share in (("schematic", schematic, 0.0), ("extracted", extracted, layout))}
            ends = {}
            for end, point in (("min", law.range[0]), ("max", law.range[1])):
                ends[end] = {"iabc_ua": point * 1e6, "tail_ua": law.tail_ua(point), "hc_us_per_sqrt_ua": law.hc(point) * 1e3,
                             "exponent": law.exponent(point), "gm_us": law.gm(point) * 1e6,
                             "f_mhz": law.frequency(point) / 1e6, "f_schematic_mhz": law.frequency(point, False) / 1e6}
            windows = {"min": self.window(sizing, corner, node, ends["min"]["tail_ua"]),
                       "40mhz": self.window(sizing, corner, node, tail),
                       "max": self.window(sizing, corner, node, ends["max"]["tail_ua"])}
            figures = node.cell.figures(tail)
            top = node.cell.figures(self.tail_max)
            peak, _ = units.swing(self.spec)
            unit = sizing["gm_unit"]
            target = unit["tail_vds_v"][corner] - node.cell.source_drop(self.tail_max, peak)
            tails = self.found[corner](unit["tail_device"], unit["finger_w_um"])
            tail_headroom = target - units.tail_vdsat(tails, unit, unit["tail_fingers"], self.tail_max, target)
            supply = node.supply(tail, devices=devices)
            amplifier = {}
            for point, current in (("40mhz", tail), ("max", self.tail_max)):
                listed = devices if point == "40mhz" else node.operating_point(current)[0]
                margins = {name: (device["vds"] - device["vdsat"]) * 1e3 for name, device in listed.items()
                           if name in units.AMPLIFIER}
                name, value = worst(margins)
                amplifier[point] = {"device": name, "headroom_mv": value}
            found[corner] = {
                "iabc_40mhz_ua": sizing["tuning"]["iabc_ua_40mhz"][corner],
                "tail_ua_40mhz": tail,
                "hc_us_per_sqrt_ua": law.hc(iabc) * 1e3,
                "exponent": law.exponent(iabc),
                "gm_us": law.gm(iabc) * 1e6,
                "ends": ends,
                "tuning_ratio": ends["max"]["f_mhz"] / ends["min"]["f_mhz"],
                "law": {"iabc_ua": [float(v * 1e6) for v in law.iabc],
                        "hc_us_per_sqrt_ua": [float(v * 1e3) for v in law.hc_values]},
                "capacitance_ff": {**{name: value * 1e15 for name, value in parts.items()},
                                   "schematic": schematic * 1e15, "extracted": extracted * 1e15},
                "f_int_mhz": {"schematic": frequency(transconductance, transconductance, schematic, schematic) / 1e6,
                              "extracted": frequency(transconductance, transconductance, extracted, extracted) / 1e6},
                "loss_us": net * 1e6,
                "layout_us": layout * 1e6,
                "dc_gain_db": 20 * math.log10(transconductance / abs(net)),
                "loss_angle_deg": angle,
                "window": windows,
                "tail_headroom_max_mv": tail_headroom * 1e3,
                "amplifier_headroom": amplifier,
                "gm_unit": {"gm_ratio": figures["gm_ratio"], "hd3_pct": figures["hd3_pct"],
                            "margin": units.linearity_margin(figures, self.spec),
                            "max": {"gm_ratio": top["gm_ratio"], "hd3_pct": top["hd3_pct"],
                                    "margin": units.linearity_margin(top, self.spec)}},
                "supply_ua": {"integrator": supply * 1e6, "integrators": 2 * supply * 1e6},
                "devices": {name: {"model": device["model"], "fingers": device["fingers"], "w_um": device["width"],
                                   "l_um": device["length"], "id_ua": device["id"] * 1e6, "gm_us": device["gm"] * 1e6,
                                   "gds_us": device["gds"] * 1e6, "vgs_v": device["vgs"], "vds_v": device["vds"],
                                   "vsb_v": device["vsb"], "vdsat_v": device["vdsat"]}
                            for name, device in devices.items()},
                "voltages_v": voltages,
            }
            if node.trim:
                small = node.trim.conductance(tail)
                found[corner]["loss_trim"] = {"conductance_us": small * 1e6, **{
                    f"g_ratio_{round(amplitude * 1e3):d}mv": node.trim.conductance(tail, amplitude) / small
                    for amplitude in loss.amplitudes(self.spec)}}
            allowance = sum(self.spec["budget"]["current"]["allowance_ua"].values())
            found[corner]["supply_ua"]["vco"] = found[corner]["supply_ua"]["integrators"] + allowance
        return found


def check_budgets(spec, predictions):
    """Refuses the sizing when the common-mode window, the common-mode amplifier's headroom or the supply
    current misses its budget."""
    least = spec["budget"]["headroom"]["window_min_mv"]
    windows = {(corner, point): figures["window"][point]["window_mv"]
               for corner, figures in predictions.items() for point in ("min", "40mhz", "max")}
    (corner, point), value = worst(windows)
    if value < least:
        raise SizingRefused("headroom", f"the common-mode window at {corner} ({point}) is {value:.1f} mV "
                                        f"against at least {least:g} mV; {least - value:.1f} mV short")
    margin = spec["budget"]["headroom"]["margin_mv"]
    (corner, point), value = worst({(corner, point): figures["amplifier_headroom"][point]["headroom_mv"]
                                    for corner, figures in predictions.items() for point in ("40mhz", "max")})
    if value < margin:
        device = predictions[corner]["amplifier_headroom"][point]["device"]
        raise SizingRefused("headroom", f"the common-mode amplifier's {device} keeps {value:.1f} mV over vdsat at "
                                        f"{corner} ({point}) against at least {margin:g} mV; "
                                        f"{margin - value:.1f} mV short")
    limit = spec["budget"]["current"]["limit_ua"]
    corner, value = worst({corner: figures["supply_ua"]["vco"] for corner, figures in predictions.items()}, max)
    if value > limit:
        raise SizingRefused("current", f"the supply current at {corner} is {value:.1f} uA against at most "
                                       f"{limit:g} uA; {value - limit:.1f} uA over")


# FILES AND REPORT

SIZING_ORDER = ("kit", "source", "gm_unit", "node_load", "integrator", "loss_trim", "tuning", "wiring")


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def sizing_text(sizing, spec_name):
    """The sizing file, its first lines naming the command and specification that wrote it."""
    lines = [f"# Generated by `nanoquad size` from {spec_name}; do not edit.",
             "# `make size` writes it again, and CI fails when the committed copy differs.", ""]
    for name in SIZING_ORDER:
        value = sizing[name]
        if not isinstance(value, dict):
            lines.append(f"{name} = {_toml_value(value)}")
    for name in SIZING_ORDER:
        table = sizing[name]
        if not isinstance(table, dict):
            continue
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {_toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
        for key, value in table.items():
            if isinstance(value, dict):
                lines += ["", f"[{name}.{key}]"] + [f"{corner} = {_toml_value(v)}" for corner, v in value.items()]
    return "\n".join(lines) + "\n"


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    if isinstance(value, np.generic):
        return _rounded(value.item())
    return value


def report(spec, sizing, predictions, notes=()):
    budget = spec["budget"]
    unit, integrator = sizing["gm_unit"], sizing["integrator"]
    lines = [f"gm_unit: ratio {unit['ratio']}, {unit['small_fingers']} small fingers, {unit['tail_fingers']} tail "
             f"fingers, {unit['density_40mhz_ua_per_um']:.3f} uA/um at 40 MHz (tt)",
             f"node_load: {sizing['node_load']['load_fingers']} load fingers of "
             f"{sizing['node_load']['load_w_um']:g} x {sizing['node_load']['load_l_um']:g} um",
             f"integrator: {integrator['units']} units, floating MIM 2 x {integrator['mim_w_um']:g} x "
             f"{integrator['mim_l_um']:g} um, wiring {sizing['wiring']['node_ff']:g} fF and next inputs "
             f"{sizing['wiring']['input_ff']:g} fF",
             f"phase MIMs: {unit['phase_mim_um']:g} um from each common source to its big device's gate",
             f"loss_trim: {sizing['loss_trim']['tail_fingers']} tail fingers a pair, inputs of "
             f"{sizing['loss_trim']['small_fingers']} and {sizing['loss_trim']['ratio'] * sizing['loss_trim']['small_fingers']} "
             f"fingers at L = {sizing['loss_trim']['input_l_um']:g} um; net conductance window "
             f"{sizing['loss_trim']['window_pct'][0]:+.2f} to {sizing['loss_trim']['window_pct'][1]:+.2f}% of the integrator's gm"]
    lines += list(notes)
    lines += ["",
              "corner        IABC 40MHz  tail   h_c       exp    f(IABC min/max)  f_int sch/ext  C sch/ext    "
              "loss  gain  theta  phi ext  unit sch/ext   phase sch/ext  window min/40/max  supply",
              "              (uA)        (uA)   (uS/uA^.5)       (MHz)            (MHz)          (fF)         "
              "(uS)  (dB)  (deg)  (deg)    (deg)           (deg)          (mV)               (uA)"]
    for corner, p in predictions.items():
        lines.append(
            f"{corner:<13} {p['iabc_40mhz_ua']:10.2f}  {p['tail_ua_40mhz']:5.2f}  {p['hc_us_per_sqrt_ua']:8.3f}  "
            f"{p['exponent']:5.3f}  {p['ends']['min']['f_mhz']:6.1f} / {p['ends']['max']['f_mhz']:5.1f}   "
            f"{p['f_int_mhz']['schematic']:5.1f} / {p['f_int_mhz']['extracted']:4.1f}  "
            f"{p['capacitance_ff']['schematic']:5.1f} / {p['capacitance_ff']['extracted']:5.1f}  "
            f"{p['loss_us']:4.2f}  {p['dc_gain_db']:4.1f}  {p['loss_angle_deg']['extracted']:5.2f}  "
            f"{p['excess_phase_deg']['extracted']:+6.2f}  {p['gm_unit']['phase_40mhz_deg']['schematic']:+5.2f} / "
            f"{p['gm_unit']['phase_40mhz_deg']['extracted']:+5.2f}   {p['phase_40mhz_deg']['schematic']:+5.2f} / "
            f"{p['phase_40mhz_deg']['extracted']:+5.2f}  {p['window']['min']['window_mv']:5.0f} {p['window']['40mhz']['window_mv']:5.0f} "
            f"{p['window']['max']['window_mv']:5.0f}  "
            f"{p['supply_ua']['vco']:6.1f}")
    lines += ["", "corner        net conductance, % of the integrator's gm (balance / 160 mV)  layout   quadrature (deg)",
              "              IABC min        40 MHz          IABC max                      (uS)     deck   node B  160 mV"]
    for corner, p in predictions.items():
        node = p["node"]
        lines.append(f"{corner:<13} " + "  ".join(f"{node[point]['balance']['pct']:+6.2f} / {node[point]['160mv']['pct']:+6.2f}"
                                                for point in ("min", "40mhz", "max"))
                     + f"             {p['layout_us']:+5.2f}    {p['quadrature_deg']['balance']:+5.2f}  {p['node_b_coupling_deg']:+5.2f}  "
                       f"{p['quadrature_deg']['160mv']:+5.2f}")
    lines += ["", "budget       figure                                          worst                 margin"]

    def row(name, figure, where, value, limit, unit_name, larger=True):
        margin = value - limit if larger else limit - value
        lines.append(f"{name:<12} {figure:<47} {where:<21} {margin:+.2f} {unit_name} ({value:.2f} against "
                     f"{'at least' if larger else 'at most'} {limit:g})")

    headroom = budget["headroom"]
    kept = headroom["margin_mv"] + headroom["guard_mv"]
    windows = {f"{corner} {point}": p["window"][point]["window_mv"] for corner, p in predictions.items()
               for point in ("min", "40mhz", "max")}
    where, value = worst(windows)
    row("headroom", "common-mode window over the replica level (mV)", where, value, headroom["window_min_mv"], "mV")
    where, value = worst({corner: p["window"]["max"]["window_mv"] for corner, p in predictions.items()})
    row("headroom", "loads' vds - vdsat, IABC max, swing (mV)", where, value, kept, "mV")
    where, value = worst({corner: p["tail_headroom_max_mv"] for corner, p in predictions.items()})
    row("headroom", "tails' vds - vdsat, IABC max, swing (mV)", where, value, kept, "mV")
    where, value = worst({f"{corner} {point}": p["amplifier_headroom"][point]["headroom_mv"]
                          for corner, p in predictions.items() for point in ("40mhz", "max")})
    row("headroom", "amplifier's vds - vdsat at balance (mV)", where, value, headroom["margin_mv"], "mV")
    margins = {f"{corner} {point}": figures["margin"] for corner in units.LINEARITY_CORNERS
               for point, figures in (("40mhz", predictions[corner]["gm_unit"]),
                                      ("max", predictions[corner]["gm_unit"]["max"]))}
    where, value = worst(margins)
    row("linearity", "share of HD3 and Gm/gm budgets left", where, value, budget["linearity"]["held_back"], "")
    margin = 1 + budget["tuning"]["margin_pct"] / 100
    where, value = worst({corner: p["ends"]["max"]["f_mhz"] for corner, p in predictions.items()})
    row("tuning", "f at IABC max (MHz)", where, value, spec["oscillator"]["frequency_mhz"] * margin, "MHz")
    where, value = worst({corner: p["ends"]["min"]["f_mhz"] for corner, p in predictions.items()}, max)
    row("tuning", "f at IABC min (MHz)", where, value, spec["oscillator"]["frequency_mhz"] / margin, "MHz", False)
    where, value = worst({corner: p["supply_ua"]["vco"] for corner, p in predictions.items()}, max)
    row("current", "integrators and allowances (uA)", where, value, budget["current"]["limit_ua"], "uA", False)
    where, value = worst({corner: abs(p["gm_unit"]["phase_40mhz_deg"]["extracted"]) for corner, p in predictions.items()},
                         max)
    row("phase", "extracted gm_unit's phase, either way (deg)", where, value, budget["phase"]["unit_deg"], "deg",
        False)
    window = {f"{corner} {point} {name}": found["pct"] for corner, p in predictions.items()
              for point, names in p["node"].items() for name, found in names.items()}
    low, high = budget["loss"]["window_pct"]
    where, value = worst(window)
    row("loss", "node's net conductance, least (% of gm)", where, value, low, "%")
    where, value = worst(window, max)
    row("loss", "node's net conductance, greatest (% of gm)", where, value, high, "%", False)
    errors = {f"{corner} {name}": value for corner, p in predictions.items()
              for name, value in p["quadrature_deg"].items()}
    where, value = worst({key: abs(value) for key, value in errors.items()}, max)
    row("quadrature", "theta_A - phi1 at 40 MHz, either way (deg)", where, value, budget["quadrature"]["error_deg"],
        "deg", False)
    ends = {f"{corner} {point} {name}": found["quadrature_deg"] for corner, p in predictions.items()
            for point, names in p["node"].items() if point != "40mhz" for name, found in names.items()}
    where, value = worst({key: abs(value) for key, value in ends.items()}, max)
    lines.append(f"{'':<12} {'theta_A - phi1 at the IABC ends (deg), not budgeted':<47} {where:<21} {value:.2f}")
    spread = predictions[MISMATCH_CORNER].get("node_mismatch")
    if spread:
        largest = ", ".join(f"{name} {value:.2f}" for name, value in list(spread["shares_us"].items())[:4])
        lines.append(f"{'mismatch':<12} {'net conductance at 40 MHz, 3 sigma (% of gm)':<47} {MISMATCH_CORNER:<21} "
                     f"{spread['low_pct']:+.2f} to {spread['high_pct']:+.2f} (sigma {spread['sigma_pct']:.2f}), "
                     f"not budgeted")
        lines.append(f"{'':<12} largest shares (uS): {largest}")
    lines.append("net_excess   waits for gm3 and gm4, which this sizing does not hold yet")
    return "\n".join(lines)


def _grouped(figures):
    names = {}
    for point, name in figures:
        names.setdefault(point, []).append(name)
    return names


def size(spec, limits=None, folder=tables.FOLDER, run_folder=Path("build/size"), workers=None):
    """Sizes a specification and predicts it; returns the sizing, the predictions and the report."""
    sizer = Sizer(spec, limits, folder)
    try:
        sizing, laws, _ = sizer.size(run_folder, workers)
        predictions = Predictor(sizer).predict(sizing, laws)
        check_budgets(spec, predictions)
        leads = phase.leads(sizing, sizer.conditions, sizer.kit, Path(run_folder) / "phase", sizer.frequency, workers)
        # Node B's pull on node A through gm2 (DR22) comes from the quadrature deck, and what the layout adds
        # to the node's conductance from the node's deck; both are held as offsets while the trim is chosen,
        # and the decks run again at each choice until the choice stands.
        excess = {corner: -found["integrator"]["extracted"] for corner, found in leads.items()}
        chosen = []
        for attempt in range(COUPLING_PASSES):
            quadrature = phase.quadratures(sizing, sizer.conditions, sizer.kit,
                                           Path(run_folder) / f"quadrature_{attempt}", sizer.frequency, workers)
            trim = (sizing["loss_trim"]["input_l_um"], sizing["loss_trim"]["tail_fingers"])
            if trim in chosen:
                break
            chosen.append(trim)
            # A trim that stands keeps the layout's share found for it in the pass before
            sizer.layout = loss.layout_conductances(sizing, sizer.conditions, sizer.kit, Path(run_folder) / f"layout_{attempt}",
                                                    sizer.layout_points(sizing, laws), workers)
            points = sizer.node_points(sizing, laws)
            coupling = {}
            for corner, law in laws.items():
                start = loss.node_figures(law.node, {"40mhz": points[corner]["40mhz"]}, spec, excess[corner],
                                          {"40mhz": sizer.layout[corner]["40mhz"]})
                coupling[corner] = quadrature[corner] - start["40mhz", "balance"]["quadrature_deg"]
            laws, nodes = sizer.size_trim(sizing, laws, {corner: excess[corner] - coupling[corner]
                                                         for corner in excess}, trim[1] if attempt else None)
        else:
            raise PredictionError(f"the trim's choice did not settle in {COUPLING_PASSES} passes: {chosen}")
        predictions = Predictor(sizer).predict(sizing, laws)
        check_budgets(spec, predictions)
    except spice.SpiceError as error:
        raise PredictionError(f"phase: {error}") from None
    for corner, found in leads.items():
        figures = predictions[corner]
        figures["gm_unit"]["phase_40mhz_deg"] = found["gm_unit"]
        figures["excess_phase_deg"] = {view: -value for view, value in found["integrator"].items()}
        figures["phase_40mhz_deg"] = {view: angle + found["integrator"][view]
                                      for view, angle in figures["loss_angle_deg"].items()}
        figures["node"] = {point: {name: nodes[corner][point, name] for name in names}
                           for point, names in _grouped(nodes[corner]).items()}
        # Node A's conductance moves from balance to the fundamental, and its angle with it
        balance = math.atan(figures["node"]["40mhz"]["balance"]["pct"] / 100)
        figures["node_b_coupling_deg"] = coupling[corner]
        figures["quadrature_deg"] = {name: quadrature[corner] + math.degrees(math.atan(found["pct"] / 100) - balance)
                                     for name, found in figures["node"]["40mhz"].items()}
    budget = spec["budget"]["quadrature"]["error_deg"]
    errors = {(corner, name): value for corner, figures in predictions.items()
              for name, value in figures["quadrature_deg"].items()}
    (corner, name), value = worst({key: abs(value) for key, value in errors.items()}, max)
    if value > budget:
        raise SizingRefused("quadrature", f"theta_A - phi1 from the deck is {errors[corner, name]:+.2f} degrees at "
                                          f"{corner} ({name}) with the chosen trim, against at most +/-{budget:g}; "
                                          f"{value - budget:.2f} degrees over")
    try:
        sigma, shares = mismatch.line(sizing, MISMATCH_CORNER, sizer.conditions[MISMATCH_CORNER], sizer.kit,
                                      Path(run_folder) / "mismatch", sizer.frequency)
    except spice.SpiceError as error:
        raise PredictionError(f"mismatch: {error}") from None
    node = predictions[MISMATCH_CORNER]["node"]["40mhz"]["balance"]
    predictions[MISMATCH_CORNER]["node_mismatch"] = {
        "sigma_us": sigma * 1e6, "sigma_pct": 100 * sigma * 1e6 / node["g_us"],
        "low_pct": node["pct"] - 300 * sigma * 1e6 / node["g_us"], "high_pct": node["pct"] + 300 * sigma * 1e6 / node["g_us"],
        "shares_us": {name: value * 1e6 for name, value in sorted(shares.items(), key=lambda item: -item[1])}}
    predictions = _rounded(predictions)
    sizing["source"] = spec["path"]
    return sizing, predictions, report(spec, sizing, predictions, sizer.notes)


def write(sizing, predictions, spec, sizing_path, predictions_path):
    Path(predictions_path).parent.mkdir(parents=True, exist_ok=True)
    Path(predictions_path).write_text(json.dumps({"specification": spec["path"], "corners": predictions},
                                                 indent=1) + "\n")
    Path(sizing_path).write_text(sizing_text(sizing, spec["path"]))

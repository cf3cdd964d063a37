import copy
import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nanoquad import loss, measure, spec as specs, units

CORNERS = ("tt", "ss_hot_low")


@pytest.fixture(scope="module")
def default():
    return specs.load()


# DESCRIBING FUNCTION AGAINST CLOSED FORMS

def tanh_fundamental(amplitude, terms=400000):
    """b1 of tanh(a sin(theta)) from the partial fractions of tanh, each of whose fundamentals is exact,
    with the tail of the series summed as its leading term."""
    centres = (np.arange(1, terms + 1) - 0.5) * math.pi
    total = np.sum(1 - centres / np.sqrt(amplitude ** 2 + centres ** 2))
    tail = amplitude ** 2 / (2 * math.pi ** 2 * terms)
    return 4 / amplitude * (total + tail)


def test_a_linear_conductance_keeps_its_value_at_every_amplitude():
    voltage = np.linspace(-0.25, 0.25, 251)
    for amplitude in (0.05, 0.115, 0.16):
        assert measure.describing_gm(voltage, 3.7e-6 * voltage, amplitude) == pytest.approx(3.7e-6, rel=1e-9)


@pytest.mark.parametrize("amplitude", [0.02, 0.115, 0.16, 0.24])
def test_a_tanh_pair_against_its_closed_form(amplitude):
    scale, current = 0.06, 2e-6  # 2nVt and the tail current
    voltage = np.round(np.linspace(-0.25, 0.25, 251), 9)
    found = measure.describing_gm(voltage, current * np.tanh(voltage / scale), amplitude)
    expected = current * tanh_fundamental(amplitude / scale) / amplitude
    assert found == pytest.approx(expected, rel=2e-4)


def test_the_closed_form_of_the_tanh_pair_reaches_both_limits():
    assert tanh_fundamental(1e-3) / 1e-3 * 1e-3 == pytest.approx(1e-3, rel=1e-5)
    assert tanh_fundamental(1e3) == pytest.approx(4 / math.pi, rel=1e-3)


# LOADS AT THE FUNDAMENTAL

class LinearLoads:
    """A load table whose current falls linearly with the source-drain voltage drop."""

    def __init__(self, slope):
        self.slope = slope

    def lookup(self, name, length, vds, vsb, vgs=None):
        assert name == "id"
        return 1e-6 + self.slope * (np.asarray(vds) - 0.4)


class FakeNode:
    corner = "tt"

    def __init__(self, slope, fingers=10):
        self.sizing = {"node_load": {"load_device": "pfet", "load_w_um": 4.0, "load_l_um": 4.0,
                                     "load_fingers": fingers}}
        self.table = LinearLoads(slope)

    def found(self, model, width):
        return self.table


def test_linear_loads_give_half_a_wire_at_balance_and_at_every_amplitude():
    node = FakeNode(2e-8)
    devices = {"load": {"vds": 0.4, "vgs": 0.5, "gds": 2e-8}}
    assert loss.load_conductance(node, devices) == pytest.approx(10 * 2e-8 / 2)
    for amplitude in (0.115, 0.16):
        assert loss.load_conductance(node, devices, amplitude) == pytest.approx(10 * 2e-8 / 2, rel=1e-6)


def test_loads_swung_out_of_their_tables_fail():
    node = FakeNode(2e-8)
    devices = {"load": {"vds": 0.05, "vgs": 0.5, "gds": 2e-8}}
    with pytest.raises(units.PredictionError, match="out of the tables"):
        loss.load_conductance(node, devices, 0.16)


# CHOICE OF FINGERS AND REFUSALS

def figures(values):
    """node_figures of one corner and point from {name: pct}; the quadrature error follows the percentage."""
    return {("40mhz", name): {"pct": pct, "quadrature_deg": math.degrees(math.atan(pct / 100))}
            for name, pct in values.items()}


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_the_count_with_the_least_worst_error_is_chosen_in_either_order(default, order):
    trims = {2: {"tt": figures({"balance": 1.0}), "ss_hot_low": figures({"balance": -0.4})},
             3: {"tt": figures({"balance": 0.5}), "ss_hot_low": figures({"balance": -0.9})}}
    assert loss.choose_fingers({count: trims[count] for count in order}, default) == 3


def test_a_quadrature_budget_just_past_the_least_error_is_refused(default):
    trims = {1: {"tt": figures({"balance": 2.0}), "ss_hot_low": figures({"160mv": -0.5})}}
    error = math.degrees(math.atan(0.02))
    passing = copy.deepcopy(default)
    passing["budget"]["quadrature"]["error_deg"] = error + 0.01
    assert loss.choose_fingers(trims, passing) == 1
    failing = copy.deepcopy(default)
    failing["budget"]["quadrature"]["error_deg"] = error - 0.01
    with pytest.raises(units.SizingRefused, match=r"budget quadrature: .* \+1\.15 degrees at tt \(balance\)"):
        loss.choose_fingers(trims, failing)


@pytest.mark.parametrize("window, where", [([-0.49, 3.0], "least"), ([-3.0, 1.99], "greatest")])
def test_a_window_just_past_either_end_is_refused(default, window, where):
    found = {"tt": figures({"balance": 2.0, "115mv": 1.5}), "ss_hot_low": figures({"160mv": -0.5})}
    fitting = copy.deepcopy(default)
    fitting["budget"]["loss"]["window_pct"] = [-0.51, 2.01]
    assert loss.check_window(found, fitting) == [-0.5, 2.0]
    spec = copy.deepcopy(default)
    spec["budget"]["loss"]["window_pct"] = window
    corner = "ss_hot_low" if where == "least" else "tt"
    with pytest.raises(units.SizingRefused, match=rf"budget loss: the node's net conductance at {corner}"):
        loss.check_window(found, spec)


def test_a_window_read_in_either_order_gives_the_same_ends(default):
    first = {"tt": figures({"balance": 2.0}), "ss_hot_low": figures({"balance": -0.5})}
    second = {"ss_hot_low": figures({"balance": -0.5}), "tt": figures({"balance": 2.0})}
    assert loss.check_window(first, default) == loss.check_window(second, default) == [-0.5, 2.0]


def test_a_count_that_misses_the_budget_at_40mhz_is_passed_over(default):
    ends = {"tt": {**figures({"balance": 0.2}), ("max", "balance"): {"pct": 1.2, "quadrature_deg": 0.7}}}
    tight = copy.deepcopy(default)
    tight["budget"]["quadrature"]["error_deg"] = 0.5
    wide = {"tt": {**figures({"balance": 1.0}), ("max", "balance"): {"pct": 0.6, "quadrature_deg": 0.34}}}
    assert loss.choose_fingers({2: wide, 3: ends}, tight) == 3
    assert loss.choose_fingers({2: wide, 3: ends}, default) == 2


def test_nothing_to_choose_from_fails(default):
    with pytest.raises(units.PredictionError):
        loss.choose_fingers({1: {}}, default)


# THE SCAN'S WINDOW ON A LATER PASS

class ScanNode:
    def __init__(self, sizing=None):
        self.sizing = sizing

    def with_sizing(self, sizing):
        return ScanNode(sizing)


def scan(module, monkeypatch, spec, best, around):
    """size_trim's choice about a previous choice of `around` fingers, on a scan whose error is least at
    `best` fingers and whose 4 um input is a little worse than the 3 um one."""
    def figures_of(node, points, spec, excess_phase_deg=0.0, layout=None):
        trim = node.sizing["loss_trim"]
        error = 0.1 * abs(trim["tail_fingers"] - best) + (0.05 if trim["input_l_um"] == 4.0 else 0.0)
        return {("40mhz", "balance"): {"pct": 0.0, "quadrature_deg": error}}

    monkeypatch.setattr(module, "node_figures", figures_of)
    sizing = {"loss_trim": {"input_l_um": 3.0, "tail_fingers": around}}
    corners = ("tt", "ss_hot_low")
    choice, _ = module.size_trim(sizing, {corner: ScanNode() for corner in corners},
                                 {corner: {} for corner in corners}, spec, {corner: 0.0 for corner in corners},
                                 around)
    return choice


def window_holds(module, monkeypatch, spec):
    """A later pass about 8 fingers scans 6 to 10: the least error there is found, one just outside is not,
    and a window one finger wider reaches it."""
    for best in (6, 8, 10):
        assert scan(module, monkeypatch, spec, best, 8) == (3.0, best)
    assert scan(module, monkeypatch, spec, 11, 8) == (3.0, 10)
    assert scan(module, monkeypatch, spec, 5, 8) == (3.0, 6)
    monkeypatch.setattr(module, "RESCAN", module.RESCAN + 1)
    assert scan(module, monkeypatch, spec, 11, 8) == (3.0, 11)
    assert scan(module, monkeypatch, spec, 5, 8) == (3.0, 5)


def test_a_later_pass_keeps_to_its_window_about_the_previous_choice(default, monkeypatch):
    window_holds(loss, monkeypatch, default)


def test_a_first_pass_scans_every_count(default, monkeypatch):
    assert scan(loss, monkeypatch, default, 14, None) == (3.0, 14)


@pytest.mark.parametrize("name", ["rescan_wide", "rescan_narrow"])
def test_the_window_test_fails_on_a_planted_width(default, monkeypatch, tmp_path, name):
    source = Path(loss.__file__)
    (tmp_path / "nanoquad").mkdir()
    (tmp_path / "nanoquad" / "loss.py").write_text(source.read_text())
    planted = Path(__file__).parent / "faults" / f"{name}.patch"
    # No fuzz, so a patch that has gone stale against loss.py fails here rather than landing elsewhere
    subprocess.run(["patch", "-p1", "-F0", "--quiet", "-i", str(planted)], cwd=tmp_path, check=True)
    found = importlib.util.spec_from_file_location("nanoquad.planted_loss", tmp_path / "nanoquad" / "loss.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    assert module.RESCAN != loss.RESCAN
    with pytest.raises(AssertionError):
        window_holds(module, monkeypatch, default)


# SPECIFICATION

def test_a_window_that_does_not_rise_is_refused(tmp_path):
    text = specs.resources.files("nanoquad").joinpath("data/vco.spec.toml").read_text()
    path = tmp_path / "spec.toml"
    path.write_text(text.replace("window_pct = [-4.0, 4.0]", "window_pct = [4.0, -4.0]"))
    with pytest.raises(specs.SpecError, match=r"\[budget.loss\] window_pct must be a rising pair of numbers"):
        specs.load(path)


def test_a_specification_without_loss_trim_is_refused(tmp_path):
    text = specs.resources.files("nanoquad").joinpath("data/vco.spec.toml").read_text()
    path = tmp_path / "spec.toml"
    path.write_text(text.replace("[loss_trim]", "[loss_trim_missing]"))
    with pytest.raises(specs.SpecError, match=r"missing table \[loss_trim\]"):
        specs.load(path)


# THE LAYOUT'S SHARE

def test_the_layout_share_is_the_extracted_node_less_the_rendered_one_at_each_point(monkeypatch):
    seen = []
    unit = {"finger_w_um": 0.5, "ratio": 8, "small_fingers": 2, "tail_fingers": 32}

    def fake(sizing, corner, conditions, kit, folder, runs, extracted=True, cells=True, edit=None):
        found = []
        for run in runs:
            # the tail finger's current, altered to each point's, gives back the pair's tail current
            tail = float(run["alters"][1].split("=")[1]) * unit["tail_fingers"] * 1e6
            seen.append((corner, round(tail, 9), run["frequency"], extracted))
            found.append((-3e-6 if extracted else -2e-6) * tail)
        return found

    monkeypatch.setattr(loss, "node_conductances", fake)
    sizing = {"gm_unit": dict(unit, tail_ua_40mhz={"tt": 7.0, "ff_cold_high": 5.0})}
    points = {"tt": {"min": (2.5, 17e6), "40mhz": (7.0, 40e6)}, "ff_cold_high": {"40mhz": (5.0, 40e6)}}
    found = loss.layout_conductances(sizing, {"tt": {}, "ff_cold_high": {}}, "sky130", "unused", points, workers=1)
    assert found["tt"]["min"] == pytest.approx(-1e-6 * 2.5)
    assert found["tt"]["40mhz"] == pytest.approx(-1e-6 * 7.0)
    assert found["ff_cold_high"]["40mhz"] == pytest.approx(-1e-6 * 5.0)
    # each point runs at its own tail current and frequency, on both views
    assert ("tt", 2.5, 17e6, True) in seen and ("tt", 2.5, 17e6, False) in seen


def test_the_layout_share_moves_the_net_conductance_and_its_angle(default, monkeypatch):
    class Plain:
        trim = None

        def operating_point(self, tail):
            return {}, {}

    monkeypatch.setattr(loss, "net_conductance", lambda node, tail, amplitude, devices, trim: {
        "loads": 2e-6, "drains": 1e-6, "trim": 0.0, "net": 3e-6})
    points = {"40mhz": (7.0, 70e-6)}
    plain = loss.node_figures(Plain(), points, default)
    moved = loss.node_figures(Plain(), points, default, layout={"40mhz": -0.7e-6})
    for name in ("balance", "160mv"):
        assert moved["40mhz", name]["net"] == pytest.approx(plain["40mhz", name]["net"] - 0.7)
        assert moved["40mhz", name]["layout"] == pytest.approx(-0.7)
        assert moved["40mhz", name]["pct"] == pytest.approx(100 * 2.3 / 70)
        assert moved["40mhz", name]["quadrature_deg"] < plain["40mhz", name]["quadrature_deg"]

import numpy as np
import pytest
from scipy.optimize import brentq

from nanoquad import measure, probe, render, spec as specs, spice, tables, units, vco

from test_gm_unit_bench import ROOT, bench
from test_integrator_bench import header

LIMITS = ROOT / "signoff/vco.limits.toml"
KIT, CORNERS = tables.corners(LIMITS)
TOLERANCE = {"id": 0.01, "gm": 0.01, "cgg": 0.02, "vth": 0.01, "id_w": 0.01, "ft": 0.02, "cgg_ac": 0.02,
             "cdd_ac": 0.02}


@pytest.mark.parametrize("corner", ["tt", "ss_hot_low"])
@pytest.mark.parametrize("device", list(probe.POINTS))
def test_lookup_agrees_with_a_direct_run_of_one_finger(tmp_path, device, corner):
    table = tables.load(device, corner, LIMITS)
    found = probe.against_table(table, KIT, CORNERS[corner], tmp_path)
    for name, (looked_up, direct) in found.items():
        assert looked_up == pytest.approx(direct, rel=TOLERANCE[name]), name


def test_probe_reads_a_plain_capacitor(tmp_path):
    # Second method for the probe itself: a 10 fF capacitor from drain to ground reads 10 fF more
    table = tables.load("nfet_01v8_lvt", "tt", LIMITS)
    point = probe.POINTS["nfet_01v8_lvt"]
    plain = probe.capacitances(KIT, "nfet_01v8_lvt", CORNERS["tt"], table.width, point["length"], point["vgs"],
                               point["vds"], point["vsb"], tmp_path / "plain")
    original = probe._finger

    def loaded(*arguments):
        return original(*arguments) + "cload d 0 10f\n"

    probe._finger = loaded
    try:
        extra = probe.capacitances(KIT, "nfet_01v8_lvt", CORNERS["tt"], table.width, point["length"], point["vgs"],
                                   point["vds"], point["vsb"], tmp_path / "loaded")
    finally:
        probe._finger = original
    assert extra["drain"] - plain["drain"] == pytest.approx(10e-15, rel=1e-3)
    assert extra["gate"] == pytest.approx(plain["gate"], rel=1e-6)


# GM_UNIT FROM THE TABLES AGAINST GM_DC ON THE SCHEMATIC
def bench_curve(unit, corner, folder):
    """The gm_dc deck on the schematic netlist, with the corner's models, temperature and supply."""
    conditions = CORNERS[corner]
    paths = {"header": header(folder, conditions["process"], f"{conditions['temp']:g}", f"{conditions['vdd']:g}"),
             "netlist": ROOT / "cells/gm_unit.spice"}
    spice.run(bench.deck_dc(unit, corner, paths), folder, "gm_unit_dc")
    return spice.table(folder / "gm_unit_dc.txt", 2)


def simulated_gm_unit(corner, folder):
    curve = bench_curve(render.load(ROOT / "design/vco.sizing.toml")["gm_unit"], corner, folder)
    return measure.transfer_figures(curve[:, 0], curve[:, 1], units.DRIVE_V)


@pytest.fixture(scope="module")
def predicted():
    return units.predict_gm_unit(render.load(ROOT / "design/vco.sizing.toml"), LIMITS)


@pytest.mark.parametrize("corner", ["tt", "ss_cold_low", "ss_hot_low"])
def test_predicted_gm_unit_agrees_with_gm_dc(tmp_path, predicted, corner):
    simulated = simulated_gm_unit(corner, tmp_path)
    assert predicted[corner]["gm_us"] == pytest.approx(simulated["gm_us"], rel=0.10)
    assert predicted[corner]["gm_ratio"] == pytest.approx(simulated["gm_ratio"], abs=0.02)
    assert predicted[corner]["hd3_pct"] == pytest.approx(simulated["hd3_pct"], abs=0.2)


def gm_unit_at(unit, corner):
    return units.GmUnit(unit, corner, tables.load(unit["device"], corner, LIMITS),
                        tables.load(unit["tail_device"], corner, LIMITS))


def test_predicted_curve_follows_the_bench_in_sign_and_shape(tmp_path):
    unit = render.load(ROOT / "design/vco.sizing.toml")["gm_unit"]
    curve = bench_curve(unit, "tt", tmp_path)
    model = gm_unit_at(unit, "tt")
    voltage, current = model.transfer(unit["tail_ua_40mhz"]["tt"])
    assert voltage == pytest.approx(curve[:, 0], abs=1e-9)
    assert current == pytest.approx(curve[:, 1], abs=0.01 * abs(curve[:, 1]).max())


def test_a_native_length_just_past_its_models_names_the_range():
    table = tables.load("nfet_03v3_nvt", "tt", LIMITS)
    with pytest.raises(tables.TableError, match="L from 0.5 to 0.908 um only, not 0.91 um"):
        table.lookup("id", 0.91, 0.5, 0.0, vgs=0.3)
    assert table.lookup("id", 0.9, 0.5, 0.0, vgs=0.3) > 0


def test_prediction_with_a_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table; run `nanoquad tables`"):
        units.predict_gm_unit(render.load(ROOT / "design/vco.sizing.toml"), LIMITS, folder=tmp_path)


def test_predicted_gm_rises_with_the_tail_current():
    unit = render.load(ROOT / "design/vco.sizing.toml")["gm_unit"]
    model = gm_unit_at(unit, "tt")
    low, high = model.gm(5.0), model.gm(8.0)
    assert low < high
    # Between weak inversion (gm in proportion to I) and square law (gm in proportion to its root)
    assert (8.0 / 5.0) ** 0.5 < high / low < 8.0 / 5.0


def test_the_pairs_common_source_agrees_with_a_scalar_root_finder():
    # Second method for the false-position solution: brentq on the same tail balance at each input
    sizer = vco.Sizer(specs.load(), LIMITS)
    sizing = render.load(ROOT / "design/vco.sizing.toml")
    for corner in ("ss_hot_low", "ff_cold_high"):
        cell = sizer.node(sizing, corner).cell
        unit = cell.unit
        level, gate = cell.bias(unit["tail_ua_40mhz"][corner])
        difference = np.array([-0.16, -0.05, 0.0, 0.07, 0.16])
        source, _, _ = cell._pair(level, gate, level + difference / 2, level - difference / 2)
        for index, value in enumerate(difference):
            big_gate, small_gate = level + value / 2, level - value / 2

            def excess(common):
                drain = level - common
                return float(unit["ratio"] * unit["small_fingers"] * cell._input(big_gate - common, drain, common)
                             + unit["small_fingers"] * cell._input(small_gate - common, drain, common)
                             - unit["tail_fingers"] * cell._tail(gate, common))

            top = min(level - units.LEAST_EDGE_V, cell.inputs.axes["vsb"][-1])
            expected = brentq(excess, units.LEAST_EDGE_V, top, xtol=1e-14)
            assert source[index] == pytest.approx(expected, abs=1e-12)

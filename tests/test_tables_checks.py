import pytest

from nanoquad import measure, probe, render, spice, tables, units

from test_gm_unit_bench import ROOT, bench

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
def simulated_gm_unit(corner, folder):
    conditions = CORNERS[corner]
    sizing = render.load(ROOT / "design/vco.sizing.toml")
    header = folder / "header.spice"
    header.write_text(f"{spice.model_library(KIT, conditions['process'])}\n.temp {conditions['temp']:g}\n"
                      f".param vdd={conditions['vdd']:g}\n")
    paths = {"header": header, "netlist": ROOT / "cells/gm_unit.spice"}
    spice.run(bench.deck_dc(sizing["gm_unit"], corner, paths), folder, "gm_unit_dc")
    curve = spice.table(folder / "gm_unit_dc.txt", 2)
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


def test_recomputed_40mhz_currents_agree_with_the_sizing_file(predicted):
    for corner, figures in predicted.items():
        assert figures["tail_ua_40mhz"] == pytest.approx(figures["tail_ua_given"], rel=0.05), corner

import math
from pathlib import Path

import pytest

from nanoquad import bench, loss, mismatch, render, tables, units

ROOT = Path(__file__).resolve().parents[1]

CONSTANTS = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}

CELL = """.subckt pair OUTP OUTN INP INN T VSS
xa_1 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
xa_2 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
xb_1 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
xd_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
xc OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
"""


def test_the_kits_matching_constants_are_read_from_its_global_parameters():
    found = mismatch.coefficients("sky130")
    # models_global.spice of the kit: Nmos LowVt VT 5.456e-03 and Pmos LowVt VT 1.089e-02, in V um
    assert found["nfet_01v8_lvt"] == pytest.approx(5.456e-3)
    assert found["pfet_01v8_lvt"] == pytest.approx(1.089e-2)


def test_a_kit_without_its_global_parameters_fails(monkeypatch, tmp_path):
    library = tmp_path / "combined" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text("* models\n")
    monkeypatch.setattr(mismatch.spice, "library_path", lambda kit: library)
    with pytest.raises(units.PredictionError, match="which holds their matching constants"):
        mismatch.coefficients("sky130")
    (library.parent / "continuous").mkdir()
    (library.parent / mismatch.GLOBALS).write_text(".param\n+ sw_mm_cmim = 4.7e-03\n")
    with pytest.raises(units.PredictionError, match="no sw_mm_vth0 matching constant"):
        mismatch.coefficients("sky130")


def test_fingers_that_share_every_net_are_one_group_counted_over_the_instances():
    found = {group.name: group for group in mismatch.groups({"pair": CELL}, {"pair": 3}, CONSTANTS)}
    # the dummy carries nothing and the MIM is no transistor
    assert set(found) == {"pair:xa", "pair:xb"}
    assert found["pair:xa"].count == 6 and found["pair:xb"].count == 3
    assert found["pair:xa"].sigma_v == pytest.approx(5.456e-3 / math.sqrt(0.5))


def test_a_device_the_kit_gives_no_constant_for_fails():
    with pytest.raises(units.PredictionError, match="no matching constant for nfet_01v8"):
        mismatch.groups({"pair": CELL.replace("nfet_01v8_lvt w=0.5 l=1\nxb", "nfet_01v8 w=0.5 l=1\nxb")}, {}, CONSTANTS)


def test_a_device_line_without_its_length_fails():
    with pytest.raises(units.PredictionError, match="has no l="):
        mismatch.groups({"pair": CELL.replace("xb_1 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1",
                                              "xb_1 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5")}, {}, CONSTANTS)


def test_a_shift_takes_each_named_gate_through_its_own_source():
    text = mismatch.shifted(CELL, ("xa_1", "xa_2"), 0.004)
    lines = text.splitlines()
    assert "xa_1 OUTN xa_1_gate T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1" in lines
    # the source lowers the gate by the shift, the voltage that a raised vth0 costs
    assert "vxa_1_shift INP xa_1_gate dc 0.004" in lines
    assert "vxa_2_shift INP xa_2_gate dc 0.004" in lines
    assert "xb_1 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1" in lines


def test_a_shift_of_a_device_that_is_not_there_fails():
    with pytest.raises(units.PredictionError, match="no device line for xz_1"):
        mismatch.shifted(CELL, ("xa_1", "xz_1"), 0.004)


def test_an_integrator_without_its_trim_fails(monkeypatch):
    monkeypatch.setattr(mismatch.render, "render", lambda path, sizing: "xg1 INP INN OUTP OUTN VBN VSS gm_unit\n"
                                                                       "xl OUTP OUTN VCM VBN VDD VSS node_load\n")
    with pytest.raises(units.PredictionError, match="holds no loss_trim"):
        mismatch.instances({})


# ONE DECK AGAINST ONE DECK A RUN

@pytest.fixture(scope="module")
def committed():
    kit, conditions = tables.corners(ROOT / "signoff/vco.limits.toml")
    return render.load(ROOT / "design/vco.sizing.toml"), kit, conditions["tt"]


def test_runs_of_one_deck_agree_with_a_deck_each(tmp_path, committed):
    sizing, kit, conditions = committed
    unit = sizing["gm_unit"]
    low = unit["tail_ua_40mhz"]["tt"] / 2
    alone = [loss.node_conductance(sizing, "tt", conditions, kit, tmp_path / "at_40mhz", 40e6),
             loss.node_conductance(dict(sizing, gm_unit=dict(unit, tail_ua_40mhz={"tt": low})), "tt", conditions,
                                   kit, tmp_path / "at_half", 20e6)]
    replica, tail = bench.bias_currents(unit, low)
    together = loss.node_conductances(sizing, "tt", conditions, kit, tmp_path / "together", [
        {"frequency": 40e6},
        {"frequency": 20e6, "alters": [f"alter ireplica dc = {replica:.6e}", f"alter itail dc = {tail:.6e}"]}])
    assert together == pytest.approx(alone, rel=1e-6)


def test_a_shift_set_by_a_parameter_matches_one_written_into_the_deck(tmp_path, committed):
    sizing, kit, conditions = committed
    names = ("xtail",)  # the bench's tail replica, the largest share of the line
    written = loss.node_conductance(sizing, "tt", conditions, kit, tmp_path / "written", 40e6,
                                    edit=lambda text: mismatch.shifted(text, names, 0.004))
    stepped = loss.node_conductances(
        sizing, "tt", conditions, kit, tmp_path / "stepped",
        [{"frequency": 40e6}, {"frequency": 40e6, "parameters": {"shift": 0.004}}],
        edit=lambda text: ".param shift=0\n" + mismatch.shifted(text, names, "{shift}"))
    plain = loss.node_conductance(sizing, "tt", conditions, kit, tmp_path / "plain", 40e6)
    assert stepped[0] == pytest.approx(plain, rel=1e-6)
    assert stepped[1] == pytest.approx(written, rel=1e-6)
    assert abs(written - plain) > 1e-3 * abs(plain)

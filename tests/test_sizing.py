import copy
import math
from pathlib import Path

import pytest

from nanoquad import render, spec as specs, spice, units, vco, wiring

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/vco.limits.toml"
SIZING = ROOT / "design/vco.sizing.toml"


@pytest.fixture(scope="module")
def default():
    return specs.load()


@pytest.fixture(scope="module")
def sized(default):
    """The sizing as `nanoquad size` leaves it, with the committed trim in place of its choice, which needs
    the phase decks."""
    sizer = vco.Sizer(default, LIMITS)
    sizing, laws, draft = sizer.size()
    trim = render.load(SIZING)["loss_trim"]
    sizing["loss_trim"].update(input_l_um=trim["input_l_um"], tail_fingers=trim["tail_fingers"])
    laws, points = sizer._points(sizing)
    sizer._currents(sizing, laws, points)
    return sizer, sizing, laws, draft, vco.Predictor(sizer).predict(sizing, laws)


def with_budget(sizer, section, key, value):
    changed = copy.deepcopy(sizer.spec)
    changed["budget"][section][key] = value
    other = copy.copy(sizer)
    other.spec = changed
    return other


# SPECIFICATION

def test_the_packaged_specification_is_the_one_in_specs():
    assert (ROOT / "specs/vco.toml").read_text() == (ROOT / "nanoquad/data/vco.spec.toml").read_text()
    assert specs.load(ROOT / "specs/vco.toml")["oscillator"] == specs.load()["oscillator"]


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="no such specification"):
        specs.load(tmp_path / "absent.toml")


def test_a_garbled_specification_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text((ROOT / "specs/vco.toml").read_text().replace("[oscillator]", "[oscillator"))
    with pytest.raises(specs.SpecError, match="not valid TOML"):
        specs.load(path)


def test_a_specification_for_another_kit_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text((ROOT / "specs/vco.toml").read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(specs.SpecError, match="kit 'nokit' is not one this tool sizes for"):
        specs.load(path)


def test_a_specification_without_a_budget_fails(tmp_path):
    text = (ROOT / "specs/vco.toml").read_text()
    path = tmp_path / "short.toml"
    path.write_text(text.replace("limit_ua = 300.0\n", ""))
    with pytest.raises(specs.SpecError, match=r"\[budget.current\] is missing limit_ua"):
        specs.load(path)


def test_a_reversed_range_fails(tmp_path):
    text = (ROOT / "specs/vco.toml").read_text()
    path = tmp_path / "reversed.toml"
    path.write_text(text.replace("iabc_ua = [10.0, 48.0]", "iabc_ua = [48.0, 10.0]"))
    with pytest.raises(specs.SpecError, match="iabc_ua must be a rising pair"):
        specs.load(path)


def test_limits_of_another_kit_are_refused(tmp_path, default):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(units.PredictionError, match="is for kit 'sky130' but .* is for 'nokit'"):
        vco.Sizer(default, limits)


# LOOP EQUATIONS

def test_frequency_of_an_ideal_gm_c_loop_against_a_hand_calculation():
    # Two units of 47.15 uS on 188 fF floating: omega = 2 * 47.15 uS / (2 * 188 fF), f = 39.91 MHz
    transconductance = vco.integrator_gm(2, 47.15e-6)
    assert transconductance == pytest.approx(47.15e-6)
    assert vco.frequency(transconductance, transconductance, 188e-15, 188e-15) == pytest.approx(39.91e6, rel=1e-3)
    # Unequal integrators: sqrt(30 uS * 60 uS / (100 fF * 200 fF)) / (2 pi) = 47.75 MHz
    assert vco.frequency(30e-6, 60e-6, 100e-15, 200e-15) == pytest.approx(47.75e6, rel=1e-3)


def test_the_tuning_law_against_the_tables_at_both_ends(sized):
    sizer, sizing, laws, _, _ = sized
    law = laws["tt"]
    for iabc in law.range:
        tail = iabc * 1e6 * sizer.tail_per_iabc
        by_hand = (law.node.cell.gm(tail) / math.sqrt(iabc)) * iabc ** 0.5
        assert law.gm(iabc) == pytest.approx(by_hand, rel=1e-3), iabc
        capacitance = law.node.capacitance(tail, extracted=True)[0]
        assert law.frequency(iabc) == pytest.approx(law.node.units * by_hand / (4 * math.pi * capacitance),
                                                    rel=2e-3), iabc


def test_the_local_exponent_lies_between_the_square_law_and_weak_inversion(sized):
    _, _, laws, _, _ = sized
    for corner, law in laws.items():
        for iabc in law.range:
            assert 0.5 < law.exponent(iabc) < 1.0, corner


def test_the_law_refuses_a_current_outside_the_range(sized):
    _, _, laws, _, _ = sized
    with pytest.raises(units.PredictionError, match="outside the tuning range 10 to 48 uA"):
        laws["tt"].gm(60e-6)


# SIZING

def test_the_committed_sizing_is_what_the_tool_sizes(sized):
    _, sizing, _, _, _ = sized
    committed = render.load(SIZING)
    for section in ("gm_unit", "node_load", "integrator", "loss_trim", "tuning"):
        for key, value in sizing[section].items():
            assert committed[section][key] == pytest.approx(value), f"[{section}] {key}"


def test_the_40mhz_point_of_every_corner_gives_40mhz(sized):
    sizer, sizing, laws, _, _ = sized
    for corner, law in laws.items():
        iabc = sizing["gm_unit"]["tail_ua_40mhz"][corner] / sizer.tail_per_iabc * 1e-6
        assert law.frequency(iabc) == pytest.approx(40e6, rel=0.005), corner


def test_two_units_per_integrator_cannot_reach_40mhz_with_margin_at_every_corner(sized):
    sizer, sizing, _, _, _ = sized
    assert sizing["integrator"]["units"] == 3
    for count in (1, 2):
        assert any(note.startswith(f"{count} unit(s) per integrator: budget tuning") for note in sizer.notes)


def test_the_mim_sits_at_its_least_side_only_when_the_node_sets_the_current(sized):
    sizer, sizing, _, draft, _ = sized
    least = sizer.spec["integrator"]["least_mim_um"]
    if draft["floor"] > draft["linear"]:
        assert sizing["integrator"]["mim_w_um"] == least
    else:
        assert sizing["integrator"]["mim_w_um"] > least


# BUDGETS

def test_a_current_budget_just_past_the_worst_corner_is_refused(sized):
    sizer, _, _, _, predictions = sized
    worst = max(figures["supply_ua"]["vco"] for figures in predictions.values())
    vco.check_budgets(with_budget(sizer, "current", "limit_ua", worst + 0.5).spec, predictions)
    with pytest.raises(units.SizingRefused, match=r"budget current: the supply current at ss_hot_low"):
        vco.check_budgets(with_budget(sizer, "current", "limit_ua", worst - 0.5).spec, predictions)


def test_a_headroom_window_just_past_the_least_is_refused(sized):
    sizer, _, _, _, predictions = sized
    least = min(figures["window"][point]["window_mv"] for figures in predictions.values()
                for point in ("min", "40mhz", "max"))
    vco.check_budgets(with_budget(sizer, "headroom", "window_min_mv", least - 0.5).spec, predictions)
    with pytest.raises(units.SizingRefused, match=r"budget headroom: the common-mode window .* 0.5 mV short"):
        vco.check_budgets(with_budget(sizer, "headroom", "window_min_mv", least + 0.5).spec, predictions)


def test_an_amplifier_margin_just_past_its_least_device_is_refused(sized):
    sizer, _, _, _, predictions = sized
    least = min(figures["amplifier_headroom"][point]["headroom_mv"] for figures in predictions.values()
                for point in ("40mhz", "max"))
    vco.check_budgets(with_budget(sizer, "headroom", "margin_mv", least - 0.5).spec, predictions)
    with pytest.raises(units.SizingRefused, match=r"budget headroom: the common-mode amplifier's .* 0.5 mV short"):
        vco.check_budgets(with_budget(sizer, "headroom", "margin_mv", least + 0.5).spec, predictions)


def test_a_linearity_budget_just_past_every_ratio_is_refused(sized):
    sizer, _, _, _, _ = sized
    best = max(units.size_density(dict(sizer_unit(sizer), ratio=ratio), sizer.spec, sizer.found,
                                  sizer.tail_max)[1][1] for ratio in sizer.spec["gm_unit"]["ratios"])
    with pytest.raises(units.SizingRefused, match="budget linearity: no ratio keeps"):
        with_budget(sizer, "linearity", "held_back", best + 0.005)._choose(2)


def test_a_tuning_margin_just_past_the_tightest_end_is_refused(sized):
    sizer, _, laws, _, _ = sized
    least_ratio = vco.tuning_ratio_row(LIMITS)
    room = {}
    for corner, law in laws.items():
        low, high = law.frequency(law.range[0]), law.frequency(law.range[1])
        room[corner] = min(high / 40e6, 40e6 / low, high / low / least_ratio) - 1
    tightest = min(room.values()) * 100
    vco.check_tuning(with_budget(sizer, "tuning", "margin_pct", tightest - 0.1).spec, LIMITS, 40e6, laws)
    with pytest.raises(units.SizingRefused, match="budget tuning: "):
        vco.check_tuning(with_budget(sizer, "tuning", "margin_pct", tightest + 0.1).spec, LIMITS, 40e6, laws)


def sizer_unit(sizer):
    unit = render.load(SIZING)["gm_unit"]
    return dict(unit, **{key: value for key, value in sizer.spec["gm_unit"].items() if key != "ratios"})


def fake(windows, supplies, amplifiers=None):
    amplifiers = amplifiers or {corner: 100.0 for corner in windows}
    return {corner: {"window": {point: {"window_mv": windows[corner]} for point in ("min", "40mhz", "max")},
                     "amplifier_headroom": {point: {"device": "sense", "headroom_mv": amplifiers[corner]}
                                            for point in ("40mhz", "max")},
                     "supply_ua": {"vco": supplies[corner]}} for corner in windows}


@pytest.mark.parametrize("order", [("tt", "ss_hot_low"), ("ss_hot_low", "tt")])
def test_the_worst_corner_is_named_whichever_comes_first(default, order):
    sizer = vco.Sizer(default, LIMITS)
    windows = {order[0]: 40.0, order[1]: 45.0}
    supplies = {order[0]: 310.0, order[1]: 320.0}
    with pytest.raises(units.SizingRefused, match=rf"window at {order[0]} \(min\) is 40.0 mV"):
        vco.check_budgets(sizer.spec, fake(windows, {corner: 0.0 for corner in order}))
    with pytest.raises(units.SizingRefused, match=rf"supply current at {order[1]} is 320.0 uA"):
        vco.check_budgets(sizer.spec, fake({corner: 100.0 for corner in order}, supplies))
    with pytest.raises(units.SizingRefused, match=rf"sense keeps 30.0 mV over vdsat at {order[0]}"):
        vco.check_budgets(sizer.spec, fake({corner: 100.0 for corner in order}, {corner: 0.0 for corner in order},
                                 {order[0]: 30.0, order[1]: 40.0}))


@pytest.mark.parametrize("pick, expected", [(min, ("a", 1.0)), (max, ("b", 2.0))])
def test_worst_takes_either_order(pick, expected):
    assert units.worst({"a": 1.0, "b": 2.0}, pick) == expected
    assert units.worst({"b": 2.0, "a": 1.0}, pick) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(units.PredictionError, match="no values"):
        units.worst({})


# CAPACITORS AND WIRING

def test_mim_capacitance_against_the_model_formula():
    # cap_mim_m3_1: 2 fF/um2 on the drawn sides grown by 0.15 um at the nominal corner
    assert units.mim("sky130", "nominal", 2.0, 2.0) == pytest.approx(2e-15 * 2.15 * 2.15, rel=1e-9)
    assert units.mim_side("sky130", "nominal", units.mim("sky130", "nominal", 6.8, 6.8)) == pytest.approx(6.8)


def test_mim_capacitance_at_the_high_corner_against_ngspice(tmp_path):
    deck = f"""* MIM at the high capacitor corner
.lib {spice.library_path('sky130')} hh
vp p 0 dc 0 ac 1
x1 p 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
.control
ac lin 1 1e6 1e6
let susceptance = -imag(vp#branch)
echo "susceptance = $&susceptance"
.endc
.end
"""
    text = spice.run(deck, tmp_path, "mim")
    measured = spice.values(text, ["susceptance"])["susceptance"] / (2 * math.pi * 1e6)
    assert units.mim("sky130", "high", 6.8, 6.8) == pytest.approx(measured, rel=0.005)


def test_an_unknown_capacitor_corner_fails():
    with pytest.raises(units.PredictionError, match="no MIM parameters for the 'typical' capacitor corner"):
        units.mim("sky130", "typical", 2.0, 2.0)


WIRES = """* two wires and their neighbours
.subckt integrator INP INN OUTP OUTN VSS
C1 OUTP OUTN 10f
C2 OUTP VSS 8e-15
C3 VDD OUTN 0.012p
C4 INP VSS 5f
.ends
"""


UNIT = "C1 s1 s2 1f\nC2 s2 VSS 1f\nC3 INP OUTP 1f\nC4 INP OUTN 1f\n"


def test_wiring_counts_coupling_whole_and_each_wire_a_quarter():
    # 10 fF between the wires, and (8 + 12) / 4 fF from them to other nets
    assert wiring.node(WIRES) == pytest.approx(15e-15)


def test_wiring_of_a_node_that_no_capacitor_touches_fails():
    with pytest.raises(units.PredictionError, match="no capacitor touches QN, QP"):
        wiring.node(WIRES, "QP", "QN")


def test_a_garbled_capacitor_line_fails():
    with pytest.raises(units.PredictionError, match=r"netlist:3: 'ten' is not a number"):
        wiring.node(WIRES.replace("10f", "ten"))
    with pytest.raises(units.PredictionError, match="needs two nodes and a value"):
        wiring.node(WIRES.replace("C1 OUTP OUTN 10f", "C1 OUTP OUTN"))


def test_the_wiring_check_fails_on_a_missing_netlist(tmp_path, capsys):
    from nanoquad import cli
    unit = tmp_path / "gm_unit.spice"
    unit.write_text(UNIT)
    absent = str(tmp_path / "absent.spice")
    assert cli.main(["wiring", absent, str(unit), str(unit), "--check"]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert cli.main(["wiring", str(unit), absent, str(unit), "--check"]) == 1
    assert cli.main(["wiring", str(unit), str(unit), absent, "--check"]) == 1


def figures_netlists(tmp_path, assumed, scale=None):
    """An integrator and a gm_unit netlist whose wiring figures are the specification's, one of them scaled."""
    flat = wiring.flat(assumed)
    scaled = {name: value * (scale[1] if scale and name == scale[0] else 1) for name, value in flat.items()}
    cs = {key.split(".")[1]: value for key, value in scaled.items() if key.startswith("common_source_ff.")}
    unit = [f"C1 s1 s2 {cs['between']}f"]
    for number, (name, ports) in enumerate(wiring.PAIRS.items()):
        unit.append(f"Cg{number} {name} VSS {cs['ground']}f")
        unit += [f"C{kind}{number} {name} {net} {cs[kind]}f" for kind, net in ports.items()]
    unit += [f"Cs1 INP OUTP {scaled['feedthrough_ff.same']}f", f"Cs2 INN OUTN {scaled['feedthrough_ff.same']}f",
             f"Cx1 INP OUTN {scaled['feedthrough_ff.crossed']}f", f"Cx2 INN OUTP {scaled['feedthrough_ff.crossed']}f"]
    area, edge = scaled["common_source_junction.area_um2"], scaled["common_source_junction.perimeter_um"]
    unit += [f"X1 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0 as={area} pd=0 ps={edge} w=0.5 l=1",
             f"X2 OUTP INN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0 as={area} pd=0 ps={edge} w=0.5 l=1"]
    (tmp_path / "gm_unit.spice").write_text("\n".join(unit) + "\n")
    ts = {key.split(".")[1]: value for key, value in scaled.items() if key.startswith("trim_source_ff.")}
    trim = [f"C1 s1 s2 {ts['between']}f"]
    for number, (name, ports) in enumerate(wiring.TRIM_PAIRS.items()):
        trim.append(f"Cg{number} {name} VBN {ts['ground']}f")
        trim += [f"C{kind}{number} {name} {net} {ts[kind]}f" for kind, net in ports.items()]
    area, edge = scaled["trim_source_junction.area_um2"], scaled["trim_source_junction.perimeter_um"]
    trim += [f"X1 OUTN OUTP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0 as={area / 2} pd=0 ps={edge / 2} w=0.5 l=3",
             f"X2 s1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad={area / 2} as=0 pd={edge / 2} ps=0 w=0.5 l=0.5",
             f"X3 OUTP OUTN s2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0 as={area} pd=0 ps={edge} w=0.5 l=3"]
    (tmp_path / "loss_trim.spice").write_text("\n".join(trim) + "\n")
    (tmp_path / "integrator.spice").write_text(f"C1 OUTP OUTN {scaled['node_ff']}f\nC2 INP INN {scaled['input_ff']}f\n")
    return [str(tmp_path / name) for name in ("integrator.spice", "gm_unit.spice", "loss_trim.spice")]


def test_the_wiring_figures_of_the_specification_read_back_exactly(tmp_path):
    assumed = specs.load()["wiring"]
    names = figures_netlists(tmp_path, assumed)
    found = wiring.figures(*(Path(name).read_text() for name in names))
    for name, value in wiring.flat(assumed).items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("name", ["node_ff", "input_ff", "common_source_ff.ground",
                                  "common_source_junction.area_um2", "feedthrough_ff.crossed",
                                  "trim_source_ff.ground", "trim_source_junction.perimeter_um"])
@pytest.mark.parametrize("scale, code", [(1.14, 0), (1.16, 1), (0.86, 0), (0.84, 1)])
def test_the_wiring_check_holds_each_figure_within_15_percent(tmp_path, name, scale, code):
    from nanoquad import cli
    names = figures_netlists(tmp_path, specs.load()["wiring"], (name, scale))
    assert cli.main(["wiring", *names, "--check"]) == code


@pytest.mark.parametrize("table, key", [("common_source_ff", "other_gate"), ("trim_source_ff", "between")])
def test_a_small_source_class_may_move_by_a_tenth_of_a_femtofarad(tmp_path, table, key):
    from nanoquad import cli
    assumed = specs.load()["wiring"]
    small = assumed[table][key]
    for change, code in ((0.099, 0), (0.101, 1)):
        names = figures_netlists(tmp_path, assumed, (f"{table}.{key}", (small + change) / small))
        assert cli.main(["wiring", *names, "--check"]) == code, change


@pytest.mark.parametrize("first, second", [("big_gate", "big_drain"), ("big_drain", "big_gate")])
def test_the_trim_classes_follow_the_wire_of_the_big_devices_gates(first, second):
    # s1's big devices take OUTP and drain OUTN, s2's the other way round; unequal values in both orders
    values = {first: 2.0, second: 0.5}
    nets = {"s1": {"big_gate": "OUTP", "big_drain": "OUTN"}, "s2": {"big_gate": "OUTN", "big_drain": "OUTP"}}
    text = "C0 s1 s2 0.1f\n" + "".join(f"C{name}{kind} {name} {net} {values[kind]}f\n"
                                       for name, ports in nets.items() for kind, net in ports.items())
    found = wiring.common_sources(text, "trim", wiring.TRIM_PAIRS, wiring.TRIM_CLASSES, "loss_trim")
    assert found[first] == pytest.approx(2.0) and found[second] == pytest.approx(0.5)


def test_a_trim_tail_coupled_to_an_input_fails():
    with pytest.raises(units.PredictionError, match="s1 couples to INP, which is none of the loss_trim's ports"):
        wiring.common_sources("C1 s1 s2 1f\nC2 s2 VSS 1f\nC3 s1 INP 1f\n", "trim", wiring.TRIM_PAIRS,
                              wiring.TRIM_CLASSES, "loss_trim")


def test_a_trim_without_a_strip_on_its_second_tail_fails():
    with pytest.raises(units.PredictionError, match="no device strip lies on s2"):
        wiring.junction("X1 OUTN OUTP s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0 as=1 pd=0 ps=4 w=0.5 l=3\n", "trim",
                        wiring.TRIM_PAIRS)


def test_a_common_source_coupled_to_an_unknown_net_fails():
    with pytest.raises(units.PredictionError, match="s1 couples to VDD, which is none of the unit's ports"):
        wiring.common_sources("C1 s1 s2 1f\nC2 s2 VSS 1f\nC3 s1 VDD 1f\n")


def test_a_unit_without_its_second_common_source_fails():
    with pytest.raises(units.PredictionError, match="no capacitor touches s2"):
        wiring.common_sources("C1 s1 VSS 1f\n")


def test_a_junction_without_its_area_fails():
    with pytest.raises(units.PredictionError, match="a device on s1 has no as or ps"):
        wiring.junction("X1 OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1\n")


def test_a_linear_floor_above_the_node_floor_grows_the_mim_to_keep_40mhz(sized):
    sizer, _, _, draft, _ = sized
    grown = dict(draft, sizing=copy.deepcopy(draft["sizing"]), linear=draft["floor"] * 1.2)
    grown["current"] = grown["linear"] * units.pair_width(grown["sizing"]["gm_unit"])
    sizing = sizer._capacitor(grown)
    assert sizing["integrator"]["mim_w_um"] > sizer.spec["integrator"]["least_mim_um"]
    law = sizer.law(sizing, "tt")
    assert law.frequency(grown["current"] / sizer.tail_per_iabc * 1e-6) == pytest.approx(40e6, rel=0.01)


def test_a_device_below_the_kit_length_is_refused(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text((ROOT / "specs/vco.toml").read_text().replace("sense_l_um = 4.0", "sense_l_um = 0.1"))
    with pytest.raises(specs.SpecError, match="nfet_01v8_lvt length 0.1 um is below the kit's 0.15 um"):
        specs.load(path)

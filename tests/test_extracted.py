import re

import pytest

from nanoquad import extracted, render, units

SIZING = "design/vco.sizing.toml"


@pytest.fixture(scope="module")
def sizing():
    return render.load(SIZING)


def rendered(sizing, cell):
    return render.render(f"cells/{cell}.spice.j2", sizing)


def strips(text, net):
    """Every (area, edge) that the devices' strips on net carry."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or "sky130_fd_pr__" not in line or "cap_mim" in line:
            continue
        values = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", line))
        for position, area, edge in ((1, "ad", "pd"), (3, "as", "ps")):
            if fields[position] == net:
                found.append((float(values[area]), float(values[edge])))
    return found


def test_the_trim_model_shares_each_tails_drawn_diffusion_over_its_strips(sizing):
    junction = {"area_um2": 1.4, "perimeter_um": 14.0}
    wiring = {"ground": 1.9, "between": 0.05, "big_gate": 1.8, "big_drain": 1.0}
    text = extracted.trim(rendered(sizing, "loss_trim"), sizing, wiring, junction)
    trim = sizing["loss_trim"]
    for net in ("s1", "s2"):
        found = strips(text, net)
        # the inputs' sources (1 + 8 fingers) and the tails' drains
        assert len(found) == trim["small_fingers"] * (trim["ratio"] + 1) + trim["tail_fingers"]
        assert sum(area for area, _ in found) == pytest.approx(1.4)
        assert sum(edge for _, edge in found) == pytest.approx(14.0)


def test_the_trim_model_puts_each_class_on_its_wire(sizing):
    wiring = {"ground": 1.9, "between": 0.05, "big_gate": 1.8, "big_drain": 1.0}
    text = extracted.trim(rendered(sizing, "loss_trim"), sizing, wiring, {"area_um2": 1, "perimeter_um": 1})
    lines = {tuple(line.split()[1:3]): line.split()[3] for line in text.splitlines() if line.startswith("cw_")}
    assert lines[("s1", "OUTP")] == "1.8f" and lines[("s1", "OUTN")] == "1f"
    assert lines[("s2", "OUTN")] == "1.8f" and lines[("s2", "OUTP")] == "1f"
    assert lines[("s1", "VSS")] == "1.9f" and lines[("s1", "s2")] == "0.05f"
    assert text.index("cw_between") < text.index(".ends")


def test_a_rendered_trim_without_its_second_tail_fails(sizing):
    text = "\n".join(line for line in rendered(sizing, "loss_trim").splitlines() if " s2 " not in line)
    with pytest.raises(units.PredictionError, match="the rendered loss_trim has no finger on s2"):
        extracted.trim(text, sizing, dict.fromkeys(("ground", "between", "big_gate", "big_drain"), 1.0),
                       {"area_um2": 1, "perimeter_um": 1})


def test_a_rendered_cell_without_its_end_fails(sizing):
    text = rendered(sizing, "loss_trim").replace(".ends", "* end")
    with pytest.raises(units.PredictionError, match="the rendered loss_trim has no .ends line"):
        extracted.trim(text, sizing, dict.fromkeys(("ground", "between", "big_gate", "big_drain"), 1.0),
                       {"area_um2": 1, "perimeter_um": 1})


def test_the_unit_model_keeps_its_common_source_figures(sizing):
    figures = sizing["wiring"]
    text = extracted.unit(rendered(sizing, "gm_unit"), sizing, figures["common_source_ff"],
                          figures["common_source_junction"], figures["feedthrough_ff"])
    assert sum(area for area, _ in strips(text, "s1")) == pytest.approx(figures["common_source_junction"]["area_um2"])
    lines = {tuple(line.split()[1:3]): float(line.split()[3][:-1]) for line in text.splitlines()
             if line.startswith("cw_")}
    assert lines[("s1", "INP")] == pytest.approx(figures["common_source_ff"]["own_gate"])
    assert lines[("INN", "OUTP")] == pytest.approx(figures["feedthrough_ff"]["crossed"])

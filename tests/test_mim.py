import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nanoquad import cli, mim, units, wiring

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import primitives  # noqa: E402

KIT_TECHNOLOGY = """\
tech
 format 35
end
extract
 style ngspice variants (),(si)
 units microns
 sidehalo 8
 variants (si)
 defaultoverlap     allm4 metal4 allm3 metal3 99.0
 variants *
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
 defaultsideoverlap allm3 metal3 allm4 metal4 42.64
end
"""

SIGNOFF_CONFIG = """\
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[library]
cells = ["{cell}"]
layout = "gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"

[[cell]]
name = "{cell}"
ports = "TOP BOTTOM"
"""


@pytest.fixture
def technology(tmp_path):
    path = tmp_path / "hand.tech"
    path.write_text(KIT_TECHNOLOGY)
    return path


def hand_value(area, edges):
    """Area in um2 and (length, reach) in um of each edge, through the kit's figures written out."""
    return (area * 84.03 + sum(length * 70.52 * 2 / math.pi * math.atan(0.02 * 84.03 * min(reach, 8))
                               for length, reach in edges)) * 1e-18


def draw(cell, name, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*mim.LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def hand_mim(cell, x=0.0, stranger=None):
    """A 4 um capm at x on met3 that reaches 1 um past it, under a 3 um met4 top plate on one via3."""
    draw(cell, "capm", x, 0, x + 4, 4)
    draw(cell, "met3", x - 1, -1, x + 5, 5)
    draw(cell, "met4", x + 0.5, 0.5, x + 3.5, 3.5)
    draw(cell, "via3", x + 1.9, 1.9, x + 2.1, 2.1)
    if stranger:
        draw(cell, "met4", *stranger)


def hand_gds(path, places=(0.0,), stranger=None, layers=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hand")
    if layers:
        for x in places:
            hand_mim(cell, x, stranger)
    else:
        draw(cell, "met4", 0, 0, 3, 3)
    layout.write(str(path))
    return path


def netlist(path, lines, wiring="C1 OUTP OUTN 10f\nC2 OUTP G 8f\nC3 OUTN G 12f\n"):
    path.write_text("* hand\n.subckt hand OUTP OUTN\n" + "".join(line + "\n" for line in lines) + wiring + ".ends\n")
    return path


def predictions(path, node_ff=100.0, f_mhz=40.0):
    path.write_text(json.dumps({"corners": {"tt": {"capacitance_ff": {"extracted": node_ff},
                                                   "f_int_mhz": {"extracted": f_mhz}}}}))
    return path


# KIT COEFFICIENTS

def test_the_kit_figures_are_read_from_the_default_variant(technology):
    tech = mim.coefficients(technology)
    assert (tech.area, tech.fringe, tech.halo, tech.style) == (pytest.approx(84.03e-18), pytest.approx(70.52e-18),
                                                               8.0, "ngspice()")


def test_the_kit_under_pdk_root_is_read():
    tech = mim.coefficients()
    assert tech.area > 0 and tech.fringe > 0 and tech.halo > 0


@pytest.mark.parametrize("line, message", [
    (" defaultsideoverlap allm4 metal4 allm3 metal3 70.52\n", "no met4-over-met3 fringe coefficient"),
    (" defaultoverlap     allm4 metal4 allm3 metal3 84.03\n", "no met4-over-met3 overlap coefficient"),
    (" sidehalo 8\n", "no sidehalo"),
])
def test_a_missing_coefficient_fails(technology, line, message):
    technology.write_text(KIT_TECHNOLOGY.replace(line, ""))
    with pytest.raises(mim.MimError, match=message):
        mim.coefficients(technology)


def test_a_garbled_coefficient_fails(technology):
    technology.write_text(KIT_TECHNOLOGY.replace("70.52", "seventy"))
    with pytest.raises(mim.MimError, match=r"hand.tech:12: cannot read the met4-over-met3 fringe coefficient"):
        mim.coefficients(technology)


def test_lengths_in_lambda_fail(technology):
    technology.write_text(KIT_TECHNOLOGY.replace("units microns", "units lambda"))
    with pytest.raises(mim.MimError, match="units are lambda, not microns"):
        mim.coefficients(technology)


def test_a_missing_technology_file_fails(tmp_path, monkeypatch):
    with pytest.raises(mim.MimError, match="technology file is missing"):
        mim.coefficients(tmp_path / "absent.tech")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mim.MimError, match="PDK_ROOT is not set"):
        mim.coefficients()


def test_the_fringe_spreads_no_further_than_the_halo(technology):
    tech = mim.coefficients(technology)
    assert tech.spread(8.1) == tech.spread(8.0)
    assert tech.spread(7.9) < tech.spread(8.0) < 1


# DRAWN CAPACITORS

def test_a_hand_drawn_mim_gives_the_hand_value(tmp_path, technology):
    found, = mim.drawn(hand_gds(tmp_path / "hand.gds"), None, mim.coefficients(technology))
    assert found.sides == pytest.approx((4, 4))
    assert found.area == pytest.approx(9)
    assert [length for length, _ in found.edges] == pytest.approx([3] * 4)
    assert [reach for _, reach in found.edges] == pytest.approx([1.5] * 4)
    assert found.extra == pytest.approx(hand_value(9, [(3, 1.5)] * 4))


def test_other_met4_beside_the_plate_cuts_the_fringe_short(tmp_path, technology):
    # Another net's met4 0.2 um past the capm's right side, over the bottom plate's margin
    path = hand_gds(tmp_path / "hand.gds", stranger=(4.2, 0.5, 4.6, 3.5))
    found, = mim.drawn(path, None, mim.coefficients(technology))
    assert found.extra == pytest.approx(hand_value(9, [(3, 1.5)] * 3 + [(3, 0.7)]))


def test_other_met4_over_the_capm_fails(tmp_path, technology):
    path = hand_gds(tmp_path / "hand.gds", stranger=(3.7, 0.5, 3.9, 3.5))
    with pytest.raises(mim.MimError, match="met4 of another net over it"):
        mim.drawn(path, None, mim.coefficients(technology))


def test_a_gds_without_capm_fails(tmp_path, technology):
    path = hand_gds(tmp_path / "hand.gds", layers=False)
    with pytest.raises(mim.MimError, match="hand has no capm"):
        mim.drawn(path, None, mim.coefficients(technology))


def test_a_missing_cell_or_file_fails(tmp_path, technology):
    path = hand_gds(tmp_path / "hand.gds")
    with pytest.raises(mim.MimError, match="no cell integrator"):
        mim.drawn(path, "integrator", mim.coefficients(technology))
    with pytest.raises(mim.MimError, match="no such GDS file"):
        mim.drawn(tmp_path / "absent.gds", None, mim.coefficients(technology))


# NETS

def shape(extra_ff, side=2.0):
    return mim.Drawn((side, side), (0.0, 0.0), 0.0, (), extra_ff * 1e-15, 0.0)


def device(name, top, bottom, side=2.0):
    return mim.Device(name, top, bottom, (side, side))


@pytest.mark.parametrize("extras, fails", [((0.40, 0.409), False), ((0.40, 0.411), True),
                                           ((0.411, 0.40), True)])
def test_mims_of_one_size_must_agree_to_be_told_apart(extras, fails):
    shapes = [shape(extra) for extra in extras]
    named = [device("X1", "OUTP", "OUTN"), device("X2", "OUTN", "OUTP")]
    if fails:
        with pytest.raises(mim.MimError, match="does not say which is which"):
            mim.pair(shapes, named, "netlist")
    else:
        assert len(mim.pair(shapes, named, "netlist")) == 2


def test_sizes_pair_on_the_5_nm_grid():
    assert len(mim.pair([shape(0.4)], [device("X1", "OUTP", "OUTN", 2.002)], "netlist")) == 1
    with pytest.raises(mim.MimError, match="0 extracted MIMs of 2 by 2 um against 1 drawn"):
        mim.pair([shape(0.4)], [device("X1", "OUTP", "OUTN", 2.005)], "netlist")


def test_the_node_counts_a_floating_mim_whole_and_a_miller_mim_a_quarter():
    mims = [mim.Mim(shape(0.4), device("X1", "OUTP", "OUTN")),
            mim.Mim(shape(4.0, 6.8), device("X2", "OUTP", "G", 6.8)),
            mim.Mim(shape(4.0, 6.8), device("X3", "OUTN", "G", 6.8))]
    assert mim.on_node(mims, "OUTP", "OUTN") == pytest.approx(2.4e-15)
    assert mim.on_gate(mims, "G") == pytest.approx(8e-15)


@pytest.mark.parametrize("line, message", [
    ("X1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=4 w=two", r"hand.spice:3: 'two' is not a number"),
    ("X1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=4", "the MIM has no w or no l"),
    ("X1 OUTP sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "needs a name, two plates and then the model"),
    ("X1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=4 w=4 m=2", "m = 2"),
    ("X1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1\n+ l=4 w=4", "a continued line"),
])
def test_a_garbled_netlist_fails(tmp_path, technology, line, message):
    gds = hand_gds(tmp_path / "hand.gds")
    with pytest.raises(mim.MimError, match=message):
        mim.check(gds, netlist(tmp_path / "hand.spice", [line]), predictions=predictions(tmp_path / "p.json"),
                  gate="G", technology=technology)


def test_a_netlist_without_the_drawn_mims_fails(tmp_path, technology):
    gds = hand_gds(tmp_path / "hand.gds", places=(0.0, 10.0))
    with pytest.raises(mim.MimError, match="1 extracted MIMs of 4 by 4 um against 2 drawn"):
        mim.check(gds, netlist(tmp_path / "hand.spice", ["X1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=4 w=4"]),
                  predictions=predictions(tmp_path / "p.json"), gate="G", technology=technology)


def test_missing_netlist_node_or_predictions_fail(tmp_path, technology):
    gds = hand_gds(tmp_path / "hand.gds")
    good = netlist(tmp_path / "hand.spice", ["X1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=4 w=4"])
    with pytest.raises(mim.MimError, match="no such netlist"):
        mim.check(gds, tmp_path / "absent.spice", predictions=predictions(tmp_path / "p.json"), gate="G",
                  technology=technology)
    with pytest.raises(mim.MimError, match="no capacitor touches xl_g"):
        mim.check(gds, good, predictions=predictions(tmp_path / "p.json"), technology=technology)
    with pytest.raises(mim.MimError, match="no predictions"):
        mim.check(gds, good, predictions=tmp_path / "absent.json", gate="G", technology=technology)
    (tmp_path / "bad.json").write_text('{"corners": {"ss": {}}}')
    with pytest.raises(mim.MimError, match="no extracted node capacitance or f_int at tt"):
        mim.check(gds, good, predictions=tmp_path / "bad.json", gate="G", technology=technology)


def test_the_command_prints_the_nodes_and_f_int_with_and_without_the_extra(tmp_path, technology, capsys):
    gds = hand_gds(tmp_path / "hand.gds")
    path = netlist(tmp_path / "hand.spice", ["X1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=4 w=4"])
    extra = hand_value(9, [(3, 1.5)] * 4)
    assert cli.main(["mim", str(gds), str(path), "--gate", "G", "--technology", str(technology),
                     "--predictions", str(predictions(tmp_path / "p.json"))]) == 0
    out = capsys.readouterr().out
    assert f"{15:.2f}{(15e-15 - extra) * 1e15:>24.2f}" in out
    assert f"{20:.2f}{20:>24.2f}" in out
    assert f"moves 40.00 MHz to {40 * 100 / (100 - extra * 1e15):.2f} MHz" in out


def test_the_command_fails_on_a_gds_without_capm(tmp_path, technology, capsys):
    gds = hand_gds(tmp_path / "hand.gds", layers=False)
    path = netlist(tmp_path / "hand.spice", [])
    assert cli.main(["mim", str(gds), str(path), "--technology", str(technology)]) == 1
    assert "has no capm" in capsys.readouterr().err


# AGAINST MAGIC

@pytest.mark.parametrize("side", [2.0, 6.8, 9.0])
def test_the_extra_holds_against_a_lone_mim_extracted_by_signoff(tmp_path, side):
    # The project's build folders are shared, so the lone MIM is extracted in a project of its own
    cell = f"mim_lone_{round(side * 1000)}"
    layout = db.Layout()
    layout.dbu = 0.001
    cap = primitives.mim_cap(layout, cell, side, side)
    primitives.label(cap.cell, "met4", "TOP", cap.top.center())
    primitives.label(cap.cell, "met3", "BOTTOM", cap.landing.center())
    for folder in ("gds", "cells", "signoff"):
        (tmp_path / folder).mkdir()
    layout.write(str(tmp_path / "gds" / f"{cell}.gds"))
    (tmp_path / "cells" / f"{cell}.spice").write_text(
        f".subckt {cell} TOP BOTTOM\nX0 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}\n.ends\n")
    (tmp_path / "signoff" / "lone.toml").write_text(SIGNOFF_CONFIG.format(cell=cell))

    done = subprocess.run(["signoff", "extract", "signoff/lone.toml", cell], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    extracted = tmp_path / "build" / "extracted" / f"{cell}.spice"
    assert done.returncode == 0 and extracted.is_file(), done.stdout[-2000:] + done.stderr[-2000:]

    text = extracted.read_text()
    found, = mim.devices(text, str(extracted))
    assert (found.top, found.bottom, found.sides) == ("TOP", "BOTTOM", (side, side))
    between = units.mim("sky130", "nominal", *found.sides)
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC" and set(fields[1:3]) == {"TOP", "BOTTOM"}:
            between += wiring.spice_number(fields[3])
    computed, = mim.drawn(tmp_path / "gds" / f"{cell}.gds", cell, mim.coefficients())
    assert computed.extra == pytest.approx(between - units.mim("sky130", "nominal", side, side), abs=0.1e-15)

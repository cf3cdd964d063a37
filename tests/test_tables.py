import dataclasses
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nanoquad import spice, tables
from nanoquad.tables import Table, TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIMITS = ROOT / "signoff/vco.limits.toml"
SMALL = CASES / "tables_small.toml"

# SYNTHETIC TABLE
# An EKV-like finger on a small grid, so that the lookup can be tried without a sweep.
LENGTHS = (0.5, 1.0, 2.0)
VSB = (0.0, 0.1, 0.2, 0.3)
VDS = tuple(np.round(np.arange(0.05, 1.2001, 0.05), 6))
VGS = tuple(np.round(np.arange(0.0, 1.2001, 0.01), 6))


def ekv(length, vsb, vds, vgs, threshold=0.45):
    slope, thermal = 1.3, 0.0259
    overdrive = vgs - threshold - 0.25 * vsb
    return 2e-6 / length * np.log1p(np.exp(overdrive / (2 * slope * thermal))) ** 2 * (1 + 0.05 * vds) \
        * (1 - np.exp(-vds / thermal))


def synthetic(**changes):
    grid = np.meshgrid(LENGTHS, VSB, VDS, VGS, indexing="ij")
    current = ekv(*grid, **changes)
    step = 1e-4
    arrays = {
        "id": current,
        "gm": (ekv(*grid[:3], grid[3] + step, **changes) - ekv(*grid[:3], grid[3] - step, **changes)) / (2 * step),
        "gds": (ekv(grid[0], grid[1], grid[2] + step, grid[3], **changes)
                - ekv(grid[0], grid[1], grid[2] - step, grid[3], **changes)) / (2 * step),
        "gmb": 0.25 * current / 0.07,
        "vth": 0.45 + 0.25 * grid[1] + 0 * current,
        "vdsat": 0.1 + 0 * current,
    }
    for name in ("cgg", "cgs", "cgd", "cdd", "csb"):
        arrays[name] = 1e-15 * (1 + grid[3]) * grid[0]
    meta = {"device": "nfet_01v8_lvt", "corner": "tt", "edges": [0.15, 20.2]}
    axes = {"lengths": LENGTHS, "vsb": VSB, "vds": VDS, "vgs": VGS}
    table = Table(meta, axes, arrays, Path("synthetic.npz"))
    table.width = 0.5
    table.models = (0.15, 20.2)
    return table


@pytest.fixture(scope="module")
def table():
    return synthetic()


def test_lookup_between_grid_points_follows_the_curve(table):
    value = table.lookup("id", 1.0, 0.52, 0.13, vgs=0.537)
    assert value == pytest.approx(ekv(1.0, 0.13, 0.52, 0.537), rel=2e-3)
    ratio = table.lookup("gm_id", 1.0, 0.52, 0.13, vgs=0.537)
    assert 15 < ratio < 30


def test_length_between_grid_lengths_follows_one_over_l(table):
    assert table.lookup("id", 1.4, 0.5, 0.1, vgs=0.6) == pytest.approx(ekv(1.4, 0.1, 0.5, 0.6), rel=2e-3)


def test_vgs_entry_points_invert_the_lookup(table):
    density = table.lookup("id_w", 1.0, 0.5, 0.1, vgs=0.55)
    assert table.vgs(1.0, 0.5, 0.1, id_w=density) == pytest.approx(0.55, abs=1e-5)
    ratio = table.lookup("gm_id", 1.0, 0.5, 0.1, vgs=0.55)
    assert table.vgs(1.0, 0.5, 0.1, gm_id=ratio) == pytest.approx(0.55, abs=1e-4)
    assert table.lookup("gm", 1.0, 0.5, 0.1, gm_id=ratio) == pytest.approx(
        table.lookup("gm", 1.0, 0.5, 0.1, vgs=0.55), rel=1e-4)


@pytest.mark.parametrize("point, axis", [
    (dict(length=1.0, vds=0.5, vsb=0.1, vgs=1.2001), "VGS 1.2"),
    (dict(length=1.0, vds=0.5, vsb=0.1, vgs=-0.0001), "VGS -0.0001"),
    (dict(length=1.0, vds=1.2001, vsb=0.1, vgs=0.5), "VDS 1.2"),
    (dict(length=1.0, vds=0.0499, vsb=0.1, vgs=0.5), "VDS 0.0499"),
    (dict(length=1.0, vds=0.5, vsb=0.3001, vgs=0.5), "VSB 0.3"),
    (dict(length=1.0, vds=0.5, vsb=-0.0001, vgs=0.5), "VSB -0.0001"),
    (dict(length=2.001, vds=0.5, vsb=0.1, vgs=0.5), "L 2.001"),
    (dict(length=0.499, vds=0.5, vsb=0.1, vgs=0.5), "L 0.499"),
])
def test_a_point_just_outside_the_grid_fails(table, point, axis):
    with pytest.raises(TableError, match=f"{axis}.* outside the grid"):
        table.lookup("id", point["length"], point["vds"], point["vsb"], vgs=point["vgs"])


def test_grid_edges_themselves_are_inside(table):
    assert table.lookup("id", 2.0, 1.2, 0.3, vgs=1.2) > 0
    assert table.lookup("id", 0.5, 0.05, 0.0, vgs=0.0) > 0


@pytest.mark.parametrize("length", [0.91, 0.908])
def test_a_length_outside_the_models_names_their_range(length):
    table = synthetic()
    table.models = (0.5, 0.908)
    with pytest.raises(TableError, match=f"L from 0.5 to 0.908 um only, not {length:g} um"):
        table.lookup("id", length, 0.5, 0.1, vgs=0.5)


def test_a_finger_width_other_than_the_tables_is_refused(table):
    with pytest.raises(TableError, match="tabled at a 0.5 um finger, not 1 um"):
        table.lookup("id", 1.0, 0.5, 0.1, vgs=0.5, width=1.0)
    with pytest.raises(TableError, match="not 0.42 um"):
        table.vgs(1.0, 0.5, 0.1, id_w=0.5, width=0.42)


def test_a_density_or_gm_id_out_of_reach_fails(table):
    with pytest.raises(TableError, match="ID/W 1e\\+06 uA/um is outside"):
        table.vgs(1.0, 0.5, 0.1, id_w=1e6)
    with pytest.raises(TableError, match="gm/ID 80 /V is outside"):
        table.vgs(1.0, 0.5, 0.1, gm_id=80)


def test_one_entry_point_only(table):
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("id", 1.0, 0.5, 0.1)
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("id", 1.0, 0.5, 0.1, vgs=0.5, id_w=1.0)
    with pytest.raises(TableError, match="no quantity 'beta'"):
        table.lookup("beta", 1.0, 0.5, 0.1, vgs=0.5)


def test_gm_id_takes_the_crossing_nearest_strong_inversion():
    table = synthetic()
    # A hump in weak inversion gives the curve a second crossing at low VGS
    hump = 1 + 0.6 * np.exp(-((np.array(VGS) - 0.1) / 0.05) ** 2)
    table.arrays["gm"] = table.arrays["gm"] * hump
    curve = table.lookup("gm_id", 1.0, 0.5, 0.1, vgs=np.array(VGS))
    target = 0.5 * (curve.max() + curve[0])
    crossings = np.nonzero(np.diff(np.sign(curve - target)))[0]
    assert len(crossings) >= 2
    assert table.vgs(1.0, 0.5, 0.1, gm_id=target) == pytest.approx(VGS[crossings[-1]], abs=0.011)


# BIN EDGES
# A synthetic finger whose models change at 1 um, as ngspice takes them: the lower bin's end is
# tabled just below the edge and the edge itself belongs to the upper bin.
EDGE = 1.0
LOWER, UPPER = 0.45, 0.40  # V, threshold of the bins below and above the edge


def binned(lengths=(0.5, EDGE * (1 - tables.BELOW_EDGE), EDGE, 2.0)):
    table = synthetic()
    grid = np.meshgrid(lengths, VSB, VDS, VGS, indexing="ij")
    threshold = np.where(grid[0] < EDGE - 1e-9, LOWER, UPPER)
    table.lengths = np.array(lengths)
    table.arrays = {"id": ekv(*grid, threshold=threshold), "cgg": 1e-15 * grid[0] * (1 + grid[3])}
    table.edges = (0.15, EDGE, 20.2)
    table._slices = {}
    return table


@pytest.mark.parametrize("length, threshold", [(0.9, LOWER), (0.999, LOWER), (1.001, UPPER), (1.4, UPPER)])
def test_a_length_beside_an_edge_follows_its_own_bin(length, threshold):
    expected = ekv(length, 0.1, 0.5, 0.45, threshold=threshold)
    assert binned().lookup("id", length, 0.5, 0.1, vgs=0.45) == pytest.approx(expected, rel=2e-3)


def test_a_length_on_an_edge_reads_the_upper_bin_as_ngspice_does():
    table = binned()
    assert table.bin_of(EDGE) == (EDGE, 20.2)
    assert table.lookup("id", EDGE, 0.5, 0.1, vgs=0.45) == pytest.approx(
        ekv(EDGE, 0.1, 0.5, 0.45, threshold=UPPER), rel=2e-3)
    assert table.lookup("id", EDGE * (1 - tables.BELOW_EDGE), 0.5, 0.1, vgs=0.45) == pytest.approx(
        ekv(EDGE, 0.1, 0.5, 0.45, threshold=LOWER), rel=2e-3)


@pytest.mark.parametrize("length", [0.8, 1.4])
def test_a_length_between_tabled_lengths_of_two_bins_is_refused(length):
    table = binned(lengths=(0.5, 2.0))
    with pytest.raises(TableError, match=f"L {length:g} um lies in the bin .* does not interpolate across the "
                                         f"bin edge at 1 um"):
        table.lookup("id", length, 0.5, 0.1, vgs=0.45)


def test_a_length_inside_the_lower_ends_hair_is_refused():
    with pytest.raises(TableError, match="across the bin edge at 1 um"):
        binned().lookup("id", EDGE * (1 - tables.BELOW_EDGE / 2), 0.5, 0.1, vgs=0.45)


def test_a_table_without_its_bins_is_refused_between_lengths():
    table = synthetic()
    table.edges = None
    with pytest.raises(TableError, match="does not give its model bins"):
        table.lookup("id", 1.4, 0.5, 0.1, vgs=0.5)


def test_a_grid_that_lacks_an_inner_edge_names_it_before_any_sweep(tmp_path):
    lacking = tmp_path / "lacking.toml"
    lacking.write_text(SMALL.read_text().replace("lengths_um = [0.5, 1.0]", "lengths_um = [0.5, 2.0]"))
    with pytest.raises(TableError, match="grid of nfet_01v8_lvt lacks the bin edge at 1 um"):
        tables.build(LIMITS, folder=tmp_path, grid_file=lacking, log=lambda line: None)
    assert not (tmp_path / "runs").exists()


def test_the_kits_edges_are_read_at_each_finger_width():
    assert tables.bin_edges("sky130", "tt", "nfet_01v8_lvt", 0.5) == (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2)
    assert tables.bin_edges("sky130", "ss", "pfet_01v8_lvt", 4.0) == (0.35, 0.5, 1, 1.5, 2, 4, 8, 20.2)
    assert tables.bin_edges("sky130", "ff", "nfet_03v3_nvt", 2.0) == (0.5, 0.6, 0.908)


def test_the_sweep_adds_the_lower_bins_end_below_each_edge():
    grid = tables.grids()["nfet_03v3_nvt"]
    swept = tables.swept_lengths("sky130", "tt", grid)
    assert set(swept) - set(grid.lengths) == {0.5999994}


# MODEL BINS
BINS = """.subckt sky130_fd_pr__nfet_nokit d g s b
Mmain d g s b nokit_model l = {{l}} w = {{w}}
.model nokit_model.1 nmos
+ lmin = {first_lmin} lmax = {first_lmax} wmin = 4.2E-7 wmax = 1E-6
.model nokit_model.2 nmos
+ lmin = {second_lmin} lmax = {second_lmax} wmin = 4.2E-7 wmax = 1E-6
.model nokit_model.3 nmos
+ lmin = 1E-7 lmax = 9E-5 wmin = 1E-6 wmax = 1E-5
.ends
"""


@pytest.mark.parametrize("first, second", [((5e-7, 6e-7), (6e-7, 9.08e-7)), ((6e-7, 9.08e-7), (5e-7, 6e-7))])
def test_bin_lengths_in_either_order(first, second):
    text = BINS.format(first_lmin=first[0], first_lmax=first[1], second_lmin=second[0], second_lmax=second[1])
    assert tables.bin_lengths(text, "nfet_nokit", 0.5) == (0.5, 0.908)


def test_overlapping_bins_are_refused():
    text = BINS.format(first_lmin=5e-7, first_lmax=7e-7, second_lmin=6e-7, second_lmax=9e-7)
    with pytest.raises(TableError, match="overlap from 0.6 to 0.7 um"):
        tables.bin_lengths(text, "nfet_nokit", 0.5)


def test_bins_with_a_gap_are_refused():
    text = BINS.format(first_lmin=5e-7, first_lmax=6e-7, second_lmin=7e-7, second_lmax=9e-7)
    with pytest.raises(TableError, match="gap from 0.6 to 0.7 um"):
        tables.bin_lengths(text, "nfet_nokit", 0.5)


def test_the_kits_native_device_covers_half_a_micron_to_0_908():
    assert tables.length_range("sky130", "tt", "nfet_03v3_nvt", 2.0) == (0.5, 0.908)


def test_a_grid_length_outside_the_native_models_is_refused_before_any_sweep(tmp_path):
    with pytest.raises(TableError, match="nfet_03v3_nvt at W = 2 um has models for L from 0.5 to 0.908 um only, "
                                         "not 1 um"):
        tables.build(LIMITS, folder=tmp_path, grid_file=CASES / "tables_nvt_long.toml", log=lambda line: None)
    assert not (tmp_path / "runs").exists()


def test_packaged_grid_lies_inside_the_models():
    for grid in tables.grids().values():
        tables.check_lengths("sky130", "tt", grid)


def test_packaged_strip_is_the_layouts_least_pitch_strip():
    from layout import primitives
    grid = tables.grids()
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        for length in grid[device].lengths:
            drawn = primitives.nm(length)
            assert primitives.least_pitch(drawn) - drawn == round(grid[device].strip_at(length) * 1000)


# LIMITS, KIT AND GRID FILES

def test_corners_come_from_the_limits_file():
    kit, corners = tables.corners(LIMITS)
    assert kit == "sky130"
    assert corners["ss_hot_low"] == {"process": "ss", "temp": 125.0, "vdd": 1.08, "cap": "high"}
    assert corners["tt"]["cap"] == "nominal"


def test_the_made_up_kit_nokit_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(TableError, match="unknown kit 'nokit'"):
        tables.build(limits, folder=tmp_path, grid_file=SMALL, log=lambda line: None)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(TableError, match="no such limits file"):
        tables.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \n")
    with pytest.raises(TableError, match="garbled.toml: cannot read"):
        tables.corners(garbled)
    with pytest.raises(TableError, match="garbled.toml: not a grid file"):
        tables.grids(garbled)
    uneven = tmp_path / "uneven.toml"
    uneven.write_text(SMALL.read_text().replace("step = 0.1 }\nvds", "step = 0.07 }\nvds"))
    with pytest.raises(TableError, match="is not a whole sweep"):
        tables.grids(uneven)


# CACHE
# These sweep the small grid for real, about four seconds each.

@pytest.fixture(scope="module")
def cached(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    tables.build(LIMITS, corner_names=["tt"], folder=folder, grid_file=SMALL, log=lambda line: None)
    return folder


def copy_of(cached, tmp_path):
    shutil.copytree(cached, tmp_path / "tables")
    return tmp_path / "tables", tables.path_of(tmp_path / "tables", "sky130", "nfet_01v8_lvt", "tt")


def rewrite_meta(path, **changes):
    with np.load(path) as stored:
        contents = {name: stored[name] for name in stored.files}
    meta = json.loads(str(contents["meta"]))
    meta.update(changes)
    contents["meta"] = np.array(json.dumps(meta))
    np.savez(path, **contents)


def test_a_fresh_table_is_kept_and_loads(cached):
    lines = []
    tables.build(LIMITS, corner_names=["tt"], folder=cached, grid_file=SMALL, log=lines.append)
    assert lines == ["table nfet_01v8_lvt tt: up to date"]
    table = tables.load("nfet_01v8_lvt", "tt", LIMITS, cached, SMALL)
    assert table.lookup("id_w", 1.0, 0.6, 0.0, vgs=0.6) > 0


@pytest.mark.parametrize("field, reason", [("models", "the model files changed"),
                                           ("grid", "the sweep grid changed"),
                                           ("edges", "the model bins changed")])
def test_a_stale_table_is_refused_then_swept_again(cached, tmp_path, field, reason):
    folder, path = copy_of(cached, tmp_path)
    rewrite_meta(path, **{field: "0" * 64})
    with pytest.raises(TableError, match=f"stale table \\({reason}\\); run `nanoquad tables`"):
        tables.load("nfet_01v8_lvt", "tt", LIMITS, folder, SMALL)

    lines = []
    tables.build(LIMITS, corner_names=["tt"], folder=folder, grid_file=SMALL, log=lines.append)
    assert any(reason in line and "sweeping again" in line for line in lines)
    assert any(line.startswith("table nfet_01v8_lvt tt:") and line.endswith(" s") for line in lines)
    tables.load("nfet_01v8_lvt", "tt", LIMITS, folder, SMALL)


def test_a_changed_grid_makes_the_table_stale(cached, tmp_path):
    finer = tmp_path / "finer.toml"
    finer.write_text(SMALL.read_text().replace("vsb_v = [0.0, 0.1, 0.2, 0.3]", "vsb_v = [0.0, 0.1, 0.2, 0.3, 0.4]"))
    with pytest.raises(TableError, match="sweep grid changed"):
        tables.load("nfet_01v8_lvt", "tt", LIMITS, cached, finer)


def test_a_table_from_another_kit_is_refused(cached, tmp_path):
    folder, path = copy_of(cached, tmp_path)
    rewrite_meta(path, kit="nokit")
    with pytest.raises(TableError, match="made for kit 'nokit', not 'sky130'"):
        tables.load("nfet_01v8_lvt", "tt", LIMITS, folder, SMALL)


@pytest.mark.parametrize("damage", ["garbage", "truncated"])
def test_a_garbled_table_names_its_file(cached, tmp_path, damage):
    folder, path = copy_of(cached, tmp_path)
    data = path.read_bytes()
    path.write_bytes(b"not a table" if damage == "garbage" else data[:len(data) // 2])
    with pytest.raises(TableError, match=f"{path.name}: garbled table"):
        tables.load("nfet_01v8_lvt", "tt", LIMITS, folder, SMALL)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="no table; run `nanoquad tables`"):
        tables.load("nfet_01v8_lvt", "tt", LIMITS, tmp_path, SMALL)


def test_a_deck_that_ngspice_rejects_names_the_deck(tmp_path, monkeypatch):
    real = tables.sweep_deck
    monkeypatch.setattr(tables, "sweep_deck",
                        lambda *arguments: real(*arguments).replace("sky130_fd_pr__nfet_01v8_lvt w=",
                                                                    "sky130_fd_pr__nfet_nokit w=", 1))
    with pytest.raises(TableError, match=r"sweep\.sp: ngspice failed"):
        tables.build(LIMITS, corner_names=["tt"], folder=tmp_path, grid_file=SMALL, log=lambda line: None)
    assert not tables.path_of(tmp_path, "sky130", "nfet_01v8_lvt", "tt").exists()


def test_a_garbled_rawfile_names_the_file(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(g)\tvoltage\n"
                    b"\t1\tv(d)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(spice.SpiceError, match="sweep.raw: 5 numbers where 2 vectors of 3 points"):
        tables.parse_sweep(raw, tables.grids(SMALL)["nfet_01v8_lvt"])


def test_workers_never_exceed_the_cores():
    cores = tables.workers_allowed()
    assert tables.workers_allowed(cores + 5) == cores
    assert tables.workers_allowed(1) == 1


def test_a_table_is_found_by_model_and_finger_width():
    assert tables.find("pfet_01v8_lvt", 4.0) == "pfet_01v8_lvt_w4"
    assert tables.find("pfet_01v8_lvt", 0.5) == "pfet_01v8_lvt"
    with pytest.raises(tables.TableError, match="no table holds pfet_01v8_lvt at a 3 um finger"):
        tables.find("pfet_01v8_lvt", 3.0)


# SHORT LIBRARY
# A made-up section that reads its FET subcircuit from one file and other models from a later one.
SECTION = """* made-up library
.lib tt
.param switch=0
.include fets.spice
.include later.spice
.endl tt
"""
FETS = """.param vth_shift=0.01
.subckt sky130_fd_pr__nfet_nokit d g s b
.param l=1 w=1
M1 d g s b nokit_model l={l} w={w}
.model nokit_model nmos level=54
.ends
"""


def made_up_library(folder, later):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fets.spice").write_text(FETS)
    (folder / "later.spice").write_text(later)
    (folder / "lib.spice").write_text(SECTION)
    return folder / "lib.spice"


def test_the_short_library_stops_after_the_subcircuits(tmp_path):
    later = ".param other=1\n.subckt other_cell a b\n.param l=2 w=2\nR1 a b 1k\n.ends\n"
    library = made_up_library(tmp_path, later)
    assert tables.library_lines(library, "tt", ["sky130_fd_pr__nfet_nokit"]) == [
        ".param switch=0", f".include {tmp_path.resolve() / 'fets.spice'}"]


@pytest.mark.parametrize("later", [".param vth_shift=0.02\n", ".option scale=1e-6\n",
                                   ".subckt sky130_fd_pr__nfet_nokit d g s b\n.ends\n",
                                   ".param switch=1\n"])
def test_a_later_file_that_could_change_the_fets_keeps_the_whole_section(tmp_path, later):
    library = made_up_library(tmp_path, later)
    assert tables.library_lines(library, "tt", ["sky130_fd_pr__nfet_nokit"]) == [f".lib {library} tt"]


def test_a_subcircuit_that_no_file_defines_is_refused(tmp_path):
    library = made_up_library(tmp_path, "")
    with pytest.raises(TableError, match="section tt defines no subcircuit sky130_fd_pr__pfet_nokit"):
        tables.library_lines(library, "tt", ["sky130_fd_pr__nfet_nokit", "sky130_fd_pr__pfet_nokit"])


def test_a_missing_file_of_the_section_is_refused(tmp_path):
    library = made_up_library(tmp_path, "")
    library.write_text(SECTION.replace(".include fets.spice", ".include absent.spice\n.include fets.spice"))
    with pytest.raises(TableError, match="absent.spice, which is missing"):
        tables.library_lines(library, "tt", ["sky130_fd_pr__nfet_nokit"])


def test_the_kits_short_library_reads_its_parameters_and_fet_models_only():
    lines = tables.fet_library("sky130", "ss", ("pfet_01v8_lvt",)).splitlines()
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert lines[-1].endswith("continuous/models_fet.spice")
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert not any("models_bjt" in line or "corners/" in line for line in lines)


@pytest.mark.parametrize("polarity, model", [("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")])
def test_the_short_library_sweeps_the_same_numbers_as_the_whole_section(tmp_path, polarity, model):
    grid = dataclasses.replace(tables.grids(SMALL)["nfet_01v8_lvt"], device=model, model=model, polarity=polarity)
    grid = dataclasses.replace(grid, lengths=tables.swept_lengths("sky130", "tt", grid))
    short = tables.sweep_deck("sky130", grid, "tt", "tt", 27)
    whole = short.replace(tables.fet_library("sky130", "tt", (model,)), spice.model_library("sky130", "tt"))
    assert whole != short
    found = {}
    for name, deck in (("short", short), ("whole", whole)):
        spice.run(deck, tmp_path / name, "sweep", rawfile="sweep.raw")
        found[name] = tables.parse_sweep(tmp_path / name / "sweep.raw", grid)
    for figure in tables.STORED:
        assert np.array_equal(found["short"][figure], found["whole"][figure]), figure


# RAWFILE OF A SWEEP
# A made-up rawfile of the small grid in which every figure of every finger is a number that says where it
# belongs, so that a figure read from the wrong finger, bias point or VSB shows.

def made_up_sweep(grid, leave_out=(), changed=None):
    vgs, vds = np.meshgrid(grid.vgs, grid.vds)
    point = np.arange(vgs.size) * 1e-6
    columns = {"v-sweep": vgs.ravel(), "g": vgs.ravel(), "d": vds.ravel()}
    for index in range(len(grid.lengths)):
        for step in range(len(grid.vsb)):
            for number, figure in enumerate(tables.SAVED):
                name = f"@m.{tables.instance(index, step)}.msky130_fd_pr__{grid.model}[{figure}]"
                if figure in tables.BIAS_FREE:
                    if step == 0:
                        columns[name] = np.full(vgs.size, 7.0 + index)
                else:
                    columns[name] = 1000 * index + 100 * step + number + point
    for name in leave_out:
        del columns[name]
    if changed:
        columns[changed][5] += 1e-3
    return columns


def write_raw(path, columns):
    header = "Title: made up\nPlotname: DC transfer characteristic\nFlags: real\n"
    header += f"No. Variables: {len(columns)}\nNo. Points: {len(next(iter(columns.values())))}\nVariables:\n"
    header += "".join(f"\t{number}\t{name}\tvoltage\n" for number, name in enumerate(columns))
    path.write_bytes(header.encode() + b"Binary:\n" + np.column_stack(list(columns.values())).astype("<f8").tobytes())
    return path


def test_each_figure_comes_from_its_own_finger_and_cgbo_from_the_first_vsb(tmp_path):
    grid = tables.grids(SMALL)["nfet_01v8_lvt"]
    arrays = tables.parse_sweep(write_raw(tmp_path / "sweep.raw", made_up_sweep(grid)), grid)
    point = (np.arange(len(grid.vds) * len(grid.vgs)) * 1e-6).reshape(len(grid.vds), len(grid.vgs))
    number = {figure: tables.SAVED.index(figure) for figure in tables.SAVED}
    for index in range(len(grid.lengths)):
        for step in range(len(grid.vsb)):
            def saved(figure):
                return 1000 * index + 100 * step + number[figure] + point
            assert arrays["gm"][index, step] == pytest.approx(saved("gm"), rel=1e-12)
            assert arrays["gmb"][index, step] == pytest.approx(saved("gmbs"), rel=1e-12)
            expected = saved("cgg") + saved("cgso") + saved("cgdo") + 7.0 + index
            assert arrays["cgg"][index, step] == pytest.approx(expected, rel=1e-12)
            assert arrays["csb"][index, step] == pytest.approx(-saved("csb") + saved("capbs"), rel=1e-12)


def test_a_missing_vector_names_it(tmp_path):
    grid = tables.grids(SMALL)["nfet_01v8_lvt"]
    absent = "@m.x1_2.msky130_fd_pr__nfet_01v8_lvt[capbs]"
    path = write_raw(tmp_path / "sweep.raw", made_up_sweep(grid, leave_out=[absent]))
    with pytest.raises(TableError, match=re.escape(f"sweep.raw: no vector {absent}")):
        tables.parse_sweep(path, grid)


def test_a_cgbo_that_changes_with_bias_is_refused(tmp_path):
    grid = tables.grids(SMALL)["nfet_01v8_lvt"]
    path = write_raw(tmp_path / "sweep.raw", made_up_sweep(grid, changed="@m.x1_0.msky130_fd_pr__nfet_01v8_lvt[cgbo]"))
    with pytest.raises(TableError, match="cgbo at L = 1 um changes with bias"):
        tables.parse_sweep(path, grid)


def test_the_largest_sweeps_go_first(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(tables, "sweep", lambda kit, grid, corner, conditions, folder: started.append(
        (grid.device, corner)))
    tables.build(LIMITS, corner_names=["tt", "ss_hot_low"], folder=tmp_path, workers=1, rebuild=True,
                 log=lambda line: None)
    devices = ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "pfet_01v8_lvt_w4", "pfet_01v8_lvt_w2"]
    assert started == [(device, corner) for device in devices for corner in ("tt", "ss_hot_low")]


def test_a_table_of_the_format_before_is_refused(cached, tmp_path):
    folder, path = copy_of(cached, tmp_path)
    rewrite_meta(path, format=tables.FORMAT - 1)
    with pytest.raises(TableError, match=f"written in format {tables.FORMAT - 1}, this tool reads {tables.FORMAT}"):
        tables.load("nfet_01v8_lvt", "tt", LIMITS, folder, SMALL)

"""How far a preset of G at EN shortens the node's common-mode start: a study for the bias cell's EN gating.

int_en's deck runs on the tool's models of the extracted cells (nanoquad.extracted), with node_load's G held
by an ideal switch at a preset level while EN is low and let go as EN rises. The preset is G's own level
with the node biased, found by an operating point of the same deck, moved by each offset. The ideal switch
and the preset source stand for the bias cell, which is not drawn yet; nothing here is a signed-off cell.

Run from the repository root after `make tables size`:
    python3 benches/sweeps/en_preset.py [--workers N]
It prints the table of doc/loss_tracking.md (From EN)."""
import argparse
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nanoquad import measure, render, spice, tables
from nanoquad.extracted import header, write_cells

CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low")
OFFSETS_MV = (None, -50, 0, 50, 100)  # None: no preset, as int_en has it
FOLDER = Path("build/sweeps/en_preset")


def integrator_bench():
    spec = importlib.util.spec_from_file_location("integrator_bench", "benches/integrator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def post():
    spec = importlib.util.spec_from_file_location("integrator_en_post", "benches/integrator_en_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def folder_for(corner, offset):
    return FOLDER / corner / ("none" if offset is None else f"{offset:+d}mv")


def prepare(sizing, corner, conditions, kit, place, preset_v):
    """The cells and header in place; with a preset, node_load's G is switched to it while EN is low."""
    place.mkdir(parents=True, exist_ok=True)
    write_cells(sizing, place, extracted=True)
    if preset_v is not None:
        path = place / "node_load.spice"
        text = path.read_text().replace(".ends node_load", "spreset G gpreset enlow 0 preset_switch\n.ends node_load")
        path.write_text(text)
    opening = header(sizing, corner, conditions, kit)
    # the bench bias of the header is int_en's own; keep only models, cells and temperature
    kept = opening.split("vdd vdd 0")[0]
    (place / "header.spice").write_text(f".param vdd={conditions['vdd']:g}\n{kept}\n")


def deck(sizing, corner, place, preset_v, analysis):
    bench = integrator_bench()
    text = bench.deck_en(sizing, corner, {"header": "header.spice", "netlist": "integrator.spice"})
    text = text.replace('.include "integrator.spice"\n', "")
    if preset_v is not None:
        text = text.replace(".control", f""".global gpreset enlow
* PRESET (study only): G held at {preset_v:.4f} V while EN is low
vpreset gpreset 0 {preset_v:.6f}
benlow enlow 0 v = 1 - v(en)
.model preset_switch sw vt=0.5 vh=0.01 ron=1k roff=1e15
.control""")
    if analysis == "op":
        text = re.sub(r"ven en 0 pwl\([^)]*\)", "ven en 0 1", text)
        text = re.sub(r"\.control.*\.endc", ".control\nop\nlet g = v(xdut.xl.g)\necho \"g = $&g\"\n.endc",
                      text, flags=re.S)
    return text


def run(sizing, corner, conditions, kit, offset, level):
    place = folder_for(corner, offset)
    preset = None if offset is None else level + offset / 1e3
    prepare(sizing, corner, conditions, kit, place, preset)
    spice.run(deck(sizing, corner, place, preset, "tran"), place, "integrator_en")
    data = spice.table(place / "integrator_en.txt", 4)
    found = post()
    return measure.settling_time(data[:, 0], data[:, 1], found.EN_S, found.TOLERANCE_V, found.FINAL_S,
                                 found.FLAT_V)


def level_of(sizing, corner, conditions, kit):
    place = FOLDER / corner / "op"
    prepare(sizing, corner, conditions, kit, place, None)
    text = spice.run(deck(sizing, corner, place, None, "op"), place, "op")
    return spice.values(text, ["g"], str(place / "op.sp"))["g"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    sizing = render.load("design/vco.sizing.toml")
    kit, conditions = tables.corners("signoff/vco.limits.toml")
    workers = tables.workers_allowed(arguments.workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        levels = dict(zip(CORNERS, pool.map(lambda corner: level_of(sizing, corner, conditions[corner], kit),
                                            CORNERS)))
        jobs = [(corner, offset) for corner in CORNERS for offset in OFFSETS_MV]
        found = dict(zip(jobs, pool.map(lambda job: run(sizing, job[0], conditions[job[0]], kit, job[1],
                                                        levels[job[0]]), jobs)))
    print("| corner | G biased (V) | " + " | ".join("no preset" if offset is None else f"preset {offset:+d} mV"
                                               for offset in OFFSETS_MV) + " |")
    print("|---|---|" + "---|" * len(OFFSETS_MV))
    for corner in CORNERS:
        print(f"| {corner} | {levels[corner]:.3f} | "
              + " | ".join(f"{found[corner, offset] * 1e9:.0f} ns" for offset in OFFSETS_MV) + " |")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        print(f"en_preset: {error}", file=sys.stderr)
        sys.exit(1)

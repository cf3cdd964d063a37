"""The rendered cells as their layout extracts them, from the specification's [wiring] figures, and the
header that every deck of the tool opens with."""
import re
from pathlib import Path

from . import bench, render, spice, tables
from .units import PredictionError
from .wiring import FEEDTHROUGH, PAIRS, TRIM_PAIRS

DEVICE = re.compile(r"^x\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__(\S+)\s.*\bl=(\S+)")


def _drawn(text, cell, models, width, sources, junction):
    """The cell's lines with every device of these models given junctions: each strip on a net of sources
    shares the drawn diffusion evenly with the other strips on it, every other strip has the tables'."""
    grids = tables.grids()
    fingers = dict.fromkeys(sources, 0)
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            for net in match.group(1, 2):
                if net in fingers:
                    fingers[net] += 1
    missing = [name for name, count in fingers.items() if not count]
    if missing:
        raise PredictionError(f"the rendered {cell} has no finger on {', '.join(missing)}")
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match.group(3) in models:
            grid = grids[tables.find(match.group(3), width)]
            strips = []
            for net in match.group(1, 2):
                if net in fingers:
                    strips.append((junction["area_um2"] / fingers[net], junction["perimeter_um"] / fingers[net]))
                else:
                    strips.append(grid.junctions(float(match.group(4)), width))
            (drain_area, drain_edge), (source_area, source_edge) = strips
            line += f" ad={drain_area:.6g} as={source_area:.6g} pd={drain_edge:.6g} ps={source_edge:.6g}"
        lines.append(line)
    return lines


def _closed(lines, cell, wiring):
    """The lines with these wiring capacitors written before the cell's .ends."""
    for number, line in enumerate(lines):
        if line.startswith(".ends"):
            return "\n".join(lines[:number] + wiring + lines[number:]) + "\n"
    raise PredictionError(f"the rendered {cell} has no .ends line")


def _sources(pairs, wiring):
    lines = []
    for name, ports in pairs.items():
        lines.append(f"cw_{name}_ground {name} VSS {wiring['ground']:.6g}f")
        lines += [f"cw_{name}_{kind} {name} {net} {wiring[kind]:.6g}f" for kind, net in ports.items()]
    return lines + [f"cw_between s1 s2 {wiring['between']:.6g}f"]


def unit(text, sizing, wiring, junction, feedthrough):
    """The rendered gm_unit as the layout extracts it: the wiring on the common sources (fF by class), their
    drawn diffusion (junction area and perimeter of each) and the wiring from the inputs to the outputs."""
    cell = sizing["gm_unit"]
    lines = _drawn(text, "gm_unit", (cell["device"], cell["tail_device"]), cell["finger_w_um"], PAIRS, junction)
    extra = _sources(PAIRS, wiring)
    for kind, pairs in FEEDTHROUGH.items():
        extra += [f"cw_{gate}_{drain} {gate} {drain} {feedthrough[kind]:.6g}f" for gate, drain in pairs]
    return _closed(lines, "gm_unit", extra)


def trim(text, sizing, wiring, junction):
    """The rendered loss_trim as the layout extracts it: the wiring on its two tails (fF by class) and their
    drawn diffusion."""
    cell = sizing["loss_trim"]
    lines = _drawn(text, "loss_trim", (cell["device"], cell["tail_device"]), cell["finger_w_um"], TRIM_PAIRS,
                   junction)
    return _closed(lines, "loss_trim", _sources(TRIM_PAIRS, wiring))


def write_cells(sizing, folder, extracted=False):
    """The rendered cells in folder; extracted makes the gm_unit and loss_trim the models of their layout,
    from the sizing's [wiring] figures."""
    figures = sizing["wiring"]
    for template in ("gm_unit", "node_load", "loss_trim", "integrator"):
        text = render.render(Path("cells") / f"{template}.spice.j2", sizing)
        if extracted and template == "gm_unit":
            text = unit(text, sizing, figures["common_source_ff"], figures["common_source_junction"],
                        figures["feedthrough_ff"])
        elif extracted and template == "loss_trim":
            text = trim(text, sizing, figures["trim_source_ff"], figures["trim_source_junction"])
        (Path(folder) / f"{template}.spice").write_text(text)


def node_wire_ff(sizing, extracted):
    """The floating capacitance in fF that a node carries: on the extracted model its own wiring and the
    next integrator's input wiring, on the rendered cells none."""
    figures = sizing["wiring"]
    return figures["node_ff"] + figures["input_ff"] if extracted else 0.0


def header(sizing, corner, conditions, kit):
    """Models at the corner, the rendered cells, the supply and the benches' bias at the 40 MHz current."""
    cell = sizing["gm_unit"]
    return f"""{spice.model_library(kit, conditions['process'], conditions['cap'])}
.temp {conditions['temp']:g}
.include gm_unit.spice
.include node_load.spice
.include loss_trim.spice
.include integrator.spice
vdd vdd 0 {conditions['vdd']:g}
{bench.bias(cell, corner, cell['tail_ua_40mhz'][corner])}"""

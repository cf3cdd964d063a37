import dataclasses
import json
import math
import os
from pathlib import Path

import klayout.db as db

from .units import PredictionError
from .wiring import capacitors, node as node_wiring, spice_number

TECHNOLOGY = "sky130A/libs.tech/magic/sky130A.tech"
# The layout package is not installed with the tool, so its GDS layers are repeated here
LAYERS = {"met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Magic spreads an edge's fringe over its halo as (2/pi) atan(k d), where k is the overlap coefficient
# in aF/um2 times this constant (FRINGE_MULT of Magic's extractor, not a value of the kit) and d in um
FRINGE_SPREAD = 0.02

SIDE_GRID_UM = 0.005  # drawn and extracted sides are compared on this grid
SAME_EXTRA_F = 0.01e-15


class MimError(RuntimeError):
    """A MIM check that cannot be made from its inputs."""


# KIT COEFFICIENTS

@dataclasses.dataclass(frozen=True)
class Coefficients:
    area: float    # F/um2, met4 over met3
    fringe: float  # F/um of met4 edge over met3
    halo: float    # um
    style: str
    source: str

    def spread(self, reach):
        """The share of an edge's full fringe that Magic couples to metal from the edge out to reach um."""
        return 2 / math.pi * math.atan(FRINGE_SPREAD * self.area * 1e18 * min(reach, self.halo))


def technology_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MimError("PDK_ROOT is not set, so the kit's Magic technology file cannot be found")
    return Path(root, TECHNOLOGY)


def coefficients(path=None):
    """The met4-over-met3 figures of the first extraction style's default variant, the one Magic loads."""
    path = Path(path) if path else technology_path()
    if not path.is_file():
        raise MimError(f"{path}: the kit's Magic technology file is missing")
    found, style, active, inside = {}, None, True, False
    keys = {("defaultoverlap", "allm4", "metal4", "allm3", "metal3"): "area",
            ("defaultsideoverlap", "allm4", "metal4", "allm3", "metal3"): "fringe"}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if not inside:
            inside = fields == ["extract"]
            continue
        if fields == ["end"]:
            break
        if fields[0] == "style":
            if style is not None:
                break
            style = fields[1] + "()"
            continue
        if fields[0] == "variants":
            names = "".join(fields[1:]).split(",")
            active = "*" in names or "()" in names
            continue
        if not active:
            continue
        name = keys.get(tuple(fields[:5]))
        if fields[0] == "units":
            found["units"] = (number, fields[1:])
        elif fields[0] == "sidehalo":
            found["halo"] = (number, fields[1:])
        elif name:
            found[name] = (number, fields[5:])

    if not inside:
        raise MimError(f"{path}: no extract section")
    names = {"units": "units line", "halo": "sidehalo", "area": "met4-over-met3 overlap coefficient",
             "fringe": "met4-over-met3 fringe coefficient"}
    for key, what in names.items():
        if key not in found:
            raise MimError(f"{path}: the default extraction style has no {what}")
    number, units = found.pop("units")
    if units != ["microns"]:
        raise MimError(f"{path}:{number}: the extraction units are {' '.join(units)}, not microns")
    values = {}
    for key, (number, fields) in found.items():
        try:
            if len(fields) != 1:
                raise ValueError
            values[key] = float(fields[0])
        except ValueError:
            raise MimError(f"{path}:{number}: cannot read the {names[key]}") from None
        if values[key] <= 0:
            raise MimError(f"{path}:{number}: the {names[key]} is not positive")
    return Coefficients(values["area"] * 1e-18, values["fringe"] * 1e-18, values["halo"], style, str(path))


# DRAWN CAPACITORS

@dataclasses.dataclass(frozen=True)
class Drawn:
    sides: tuple   # um, of the capm along x and y
    centre: tuple  # um
    area: float    # um2 of top-plate met4 over the capm and the bottom plate
    edges: tuple   # (length, reach) in um of each piece of top-plate met4 edge over the capm
    extra: float   # F that Magic adds between the plates
    fringe: float  # F, the edges' share of it


def region(cell, name):
    number, purpose = LAYERS[name]
    index = cell.layout().find_layer(number, purpose)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MimError(f"{path}: cannot read the GDS file ({error})") from None
    if name:
        if not layout.has_cell(name):
            raise MimError(f"{path}: no cell {name}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MimError(f"{path}: {len(tops)} top cells; name the cell")
    return layout, tops[0]


def reach(start, outward, limit, bottom, others, dbu):
    """Distance in um from an edge point outward to the end of the bottom plate or to the next met4."""
    far = round(limit / dbu)
    dx, dy = outward
    ray = db.Region(db.Box(db.Point(start.x - (dy != 0), start.y - (dx != 0)),
                           db.Point(start.x + dx * far + (dy != 0), start.y + dy * far + (dx != 0))))
    plate = [piece.bbox() for piece in (ray & bottom).each()]
    plate = [box for box in plate if box.contains(start)]
    if not plate:
        return 0.0
    box = plate[0]
    end = {(1, 0): box.right - start.x, (-1, 0): start.x - box.left,
           (0, 1): box.top - start.y, (0, -1): start.y - box.bottom}[(dx, dy)]
    blocked = ray & others
    for piece in blocked.each():
        near = piece.bbox()
        gap = {(1, 0): near.left - start.x, (-1, 0): start.x - near.right,
               (0, 1): near.bottom - start.y, (0, -1): start.y - near.top}[(dx, dy)]
        end = min(end, max(gap, 0))
    return end * dbu


def beside(point, direction):
    """The 1 by 1 box at point on the side that direction points to."""
    x, y = point.x + min(direction[0], 0), point.y + min(direction[1], 0)
    return db.Box(x, y, x + 1, y + 1)


def breaks(edge, shapes):
    """The edge cut at every coordinate along it where one of the shapes has a corner."""
    vertical = edge.p1.x == edge.p2.x
    low, high = sorted((edge.p1.y, edge.p2.y) if vertical else (edge.p1.x, edge.p2.x))
    cuts = {low, high}
    for shape in shapes:
        for polygon in shape.each():
            for point in polygon.each_point_hull():
                value = point.y if vertical else point.x
                if low < value < high:
                    cuts.add(value)
    return sorted(cuts)


def measure(capm, layers, dbu, tech):
    """One capm's top plate over it and that plate's edges, with the capacitance Magic puts between the plates."""
    met3, met4, via3 = layers["met3"], layers["met4"], layers["via3"]
    plate = db.Region(capm)
    box = capm.bbox()
    where = f"capm at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"
    if not capm.is_box():
        raise MimError(f"{where} is not a rectangle")
    bottom = met3.interacting(plate)
    if not (plate - bottom).is_empty():
        raise MimError(f"{where} is not wholly over met3")
    contacts = via3 & plate
    if contacts.is_empty():
        raise MimError(f"{where} has no via3 to a top plate")
    top = met4.interacting(contacts)
    strangers = met4.interacting(plate) - top
    if not strangers.is_empty():
        raise MimError(f"{where} has met4 of another net over it, which this check does not model")

    covered = (top & plate & bottom).area() * dbu ** 2
    halo = round(tech.halo / dbu)
    edges = []
    for edge in (top.edges() & plate).each():
        if edge.is_degenerate():
            continue
        if edge.p1.x != edge.p2.x and edge.p1.y != edge.p2.y:
            raise MimError(f"{where}: its top plate has a slanted edge, which this check does not model")
        dx, dy = (edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y)
        length = abs(dx) + abs(dy)
        outward = (-dy // length, dx // length)
        window = db.Region(edge.bbox().enlarged(halo, halo))
        others = (met4 & window) - top
        inward = (-outward[0], -outward[1])
        if (top & db.Region(beside(edge.bbox().center(), inward))).area() != 1:
            raise MimError(f"{where}: cannot tell the outer side of a top-plate edge")
        cuts = breaks(edge, [bottom & window, met4 & window])
        for low, high in zip(cuts, cuts[1:]):
            middle = (low + high) // 2
            start = db.Point(edge.p1.x, middle) if dx == 0 else db.Point(middle, edge.p1.y)
            edges.append(((high - low) * dbu, reach(start, outward, tech.halo, bottom, others, dbu)))

    fringe = sum(length * tech.fringe * tech.spread(distance) for length, distance in edges)
    return Drawn((box.width() * dbu, box.height() * dbu), (box.center().x * dbu, box.center().y * dbu),
                 covered, tuple(edges), covered * tech.area + fringe, fringe)


def drawn(path, name, tech):
    """Every MIM of a GDS cell, in the order of their capm's positions."""
    layout, cell = read_cell(path, name)
    layers = {layer: region(cell, layer) for layer in LAYERS}
    if layers["capm"].is_empty():
        raise MimError(f"{path}: {cell.name} has no capm, so no MIM is drawn")
    found = [measure(polygon, layers, layout.dbu, tech) for polygon in layers["capm"].each()]
    return sorted(found, key=lambda mim: (mim.centre[1], mim.centre[0]))


# EXTRACTED DEVICES

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    top: str
    bottom: str
    sides: tuple  # w and l, um


def devices(text, source):
    """The MIMs of an extracted netlist, each with its top plate's net first."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("+"):
            raise MimError(f"{source}:{number}: a continued line, which this check does not read")
    found = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if MODEL not in fields:
            continue
        if fields[0][0] not in "xX" or fields.index(MODEL) != 3:
            raise MimError(f"{source}:{number}: a {MODEL} line needs a name, two plates and then the model")
        parameters = {}
        for field in fields[4:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise MimError(f"{source}:{number}: {field!r} is not a parameter")
            try:
                parameters[key.lower()] = spice_number(value)
            except PredictionError as error:
                raise MimError(f"{source}:{number}: {error}") from None
        if not {"w", "l"} <= parameters.keys():
            raise MimError(f"{source}:{number}: the MIM has no w or no l")
        if parameters.get("m", 1) != 1:
            raise MimError(f"{source}:{number}: the MIM has m = {parameters['m']:g}, which this check does not read")
        found.append(Device(fields[0], fields[1], fields[2], (parameters["w"], parameters["l"])))
    return found


@dataclasses.dataclass(frozen=True)
class Mim:
    drawn: Drawn
    device: Device

    @property
    def nets(self):
        return {self.device.top, self.device.bottom}


def size_class(sides):
    return tuple(sorted(round(side / SIDE_GRID_UM) for side in sides))


def pair(shapes, named, source):
    """Each drawn MIM with the extracted device of its size.

    The netlist gives no positions, so two MIMs of one size are told apart only when it does not
    matter: their extras must agree, as those of a mirrored pair do, or the check fails."""
    groups = {}
    for shape in shapes:
        groups.setdefault(size_class(shape.sides), ([], []))[0].append(shape)
    for device in named:
        groups.setdefault(size_class(device.sides), ([], []))[1].append(device)
    paired = []
    for key, (drawn_group, device_group) in sorted(groups.items()):
        sides = " by ".join(f"{side * SIDE_GRID_UM:g}" for side in key)
        if len(drawn_group) != len(device_group):
            raise MimError(f"{source}: {len(device_group)} extracted MIMs of {sides} um against "
                           f"{len(drawn_group)} drawn")
        extras = [shape.extra for shape in drawn_group]
        if max(extras) - min(extras) > SAME_EXTRA_F:
            raise MimError(f"the drawn MIMs of {sides} um differ in their extra by "
                           f"{(max(extras) - min(extras)) * 1e15:.3f} fF, and {source} does not say which is which")
        device_group.sort(key=lambda device: device.name)
        paired += [Mim(shape, device) for shape, device in zip(drawn_group, device_group)]
    return paired


# NODES

def node_total(text, node, source):
    """Capacitance in F of every extracted capacitor from node to another net."""
    try:
        found = capacitors(text, source)
    except PredictionError as error:
        raise MimError(str(error)) from None
    values = [value for _, first, second, value in found if node in (first, second) and first != second]
    if not values:
        raise MimError(f"{source}: no capacitor touches {node}")
    return sum(values)


def on_node(mims, plus, minus):
    """The MIMs' extra in a node's differential figure, each counted as the wiring figure counts a capacitor."""
    wires = {plus, minus}
    total = 0.0
    for mim in mims:
        if mim.nets == wires:
            total += mim.drawn.extra
        elif mim.nets & wires and len(mim.nets) == 2:
            total += mim.drawn.extra / 4
    return total


def on_gate(mims, gate):
    return sum(mim.drawn.extra for mim in mims if gate in mim.nets and len(mim.nets) == 2)


def predicted(path, corner):
    """The node capacitance in fF and f_int in MHz that the sizing predicts for the extracted integrator."""
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{path}: no predictions; run nanoquad size")
    try:
        found = json.loads(path.read_text())["corners"][corner]
        node, frequency = found["capacitance_ff"]["extracted"], found["f_int_mhz"]["extracted"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MimError(f"{path}: no extracted node capacitance or f_int at {corner} ({error!r})") from None
    if not (node > 0 and frequency > 0):
        raise MimError(f"{path}: the node capacitance or f_int at {corner} is not positive")
    return node, frequency


# REPORT

@dataclasses.dataclass(frozen=True)
class Report:
    tech: Coefficients
    mims: list
    node: tuple       # F, the differential figure with and without the extra
    gate: tuple       # F, the gate's total with and without
    sizing_node: float  # fF
    frequency: tuple  # MHz, with and without


def check(gds, netlist, cell=None, plus="OUTP", minus="OUTN", gate="xl_g",
          predictions="build/predictions/vco.json", corner="tt", technology=None):
    tech = coefficients(technology)
    shapes = drawn(gds, cell, tech)
    path = Path(netlist)
    if not path.is_file():
        raise MimError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    mims = pair(shapes, devices(text, str(path)), str(path))
    try:
        node = node_wiring(text, plus, minus, str(path))
    except PredictionError as error:
        raise MimError(str(error)) from None
    gate_total = node_total(text, gate, str(path))
    sizing_node, frequency = predicted(predictions, corner)
    extra = on_node(mims, plus, minus)
    if extra * 1e15 >= sizing_node:
        raise MimError(f"the extra of {extra * 1e15:.2f} fF is not below the sizing's node of {sizing_node:g} fF")
    return Report(tech, mims, (node, node - extra), (gate_total, gate_total - on_gate(mims, gate)), sizing_node,
                  (frequency, frequency * sizing_node / (sizing_node - extra * 1e15)))


def text(report, plus="OUTP", minus="OUTN", gate="xl_g", corner="tt"):
    tech = report.tech
    lines = [f"{tech.source}, style {tech.style}: met4 over met3 {tech.area * 1e18:g} aF/um2, "
             f"fringe {tech.fringe * 1e18:g} aF/um, halo {tech.halo:g} um",
             "",
             f"{'MIM':<8}{'top':<10}{'bottom':<10}{'w x l (um)':<14}{'met4 over capm (um2)':>22}"
             f"{'edge (um)':>11}{'area (fF)':>11}{'fringe (fF)':>13}{'extra (fF)':>12}"]
    for mim in report.mims:
        shape, device = mim.drawn, mim.device
        edge = sum(length for length, _ in shape.edges)
        lines.append(f"{device.name:<8}{device.top:<10}{device.bottom:<10}"
                     f"{f'{device.sides[0]:g} x {device.sides[1]:g}':<14}{shape.area:>22.2f}{edge:>11.2f}"
                     f"{(shape.extra - shape.fringe) * 1e15:>11.3f}{shape.fringe * 1e15:>13.3f}{shape.extra * 1e15:>12.3f}")
    node, gate_total = report.node, report.gate
    extra = node[0] - node[1]
    with_extra, without = report.frequency
    lines += ["",
              f"{'node':<28}{'extracted (fF)':>16}{'without the extra (fF)':>24}{'change':>9}",
              f"{f'{plus}/{minus} differential':<28}{node[0] * 1e15:>16.2f}{node[1] * 1e15:>24.2f}"
              f"{node[1] / node[0] - 1:>+9.2%}",
              f"{f'{gate} to every other net':<28}{gate_total[0] * 1e15:>16.2f}{gate_total[1] * 1e15:>24.2f}"
              f"{gate_total[1] / gate_total[0] - 1:>+9.2%}",
              "",
              f"f_int at {corner}: the sizing's extracted node of {report.sizing_node:.2f} fF less {extra * 1e15:.2f} fF "
              f"moves {with_extra:.2f} MHz to {without:.2f} MHz ({without / with_extra - 1:+.2%})"]
    return "\n".join(lines)

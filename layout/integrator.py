import sys

import klayout.db as db

from nanoquad import render
from nanoquad.render import SizingError

from . import gm_unit, loss_trim, node_load, primitives

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCM", "VBN", "VDD", "VSS")
LOAD_PORTS = ("OUTP", "OUTN", "VBN", "VCM", "VDD", "VSS")

# Routing, nm
TRUNK = 400           # met3 of the nets that run through the stack
CONNECTOR = 400       # met4 from a top plate across the centre to the far trunk
ROW = 400             # met4 rows of the channel above node_load
ROW_PITCH = 800
STACK_GAP = 600       # stack's guard ring to the capacitors' bottom plates
LOAD_GAP = 1000       # lowest row to the top of node_load
PLATE_CLEARANCE = 1340  # capm to unrelated met3, Magic's capm.11
VIA3_REACH = primitives.VIA3 // 2 + primitives.MET4_ENCLOSES_VIA3


def read_sizing(path):
    """The values that the layout draws: its parts' and the [integrator] table's."""
    sizing = render.load(path)["integrator"]
    return {"gm_unit": gm_unit.read_sizing(path), "node_load": node_load.read_sizing(path),
            "loss_trim": loss_trim.read_sizing(path),
            "units": sizing["units"], "mim_w_um": sizing["mim_w_um"], "mim_l_um": sizing["mim_l_um"]}


# PORTS OF THE PARTS

def labels(cell):
    """The labels on metal in the cell itself: {text: (metal, point)}."""
    layout = cell.layout()
    found = {}
    for metal in primitives.METALS:
        number, _ = primitives.LAYERS[metal]
        index = layout.find_layer(number, primitives.LABEL_PURPOSE)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found[text.string] = (metal, db.Point(text.x, text.y))
    return found


def metal_region(cell, metal, trans=db.Trans()):
    return db.Region(cell.begin_shapes_rec(primitives.layer(cell.layout(), metal))).merged().transformed(trans)


def piece(region, point):
    """The polygon of region under point."""
    spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    pieces = list(region.interacting(spot).each())
    if not pieces:
        raise ValueError(f"no metal under the label at {point}")
    return pieces[0]


def ring_sides(cell):
    """Outer and inner box of the cell's guard ring, the only tap it holds."""
    taps = db.Region(cell.begin_shapes_rec(primitives.layer(cell.layout(), "tap"))).merged()
    outer = taps.bbox()
    return outer, (db.Region(outer) - taps).bbox()


def cover(top, metal, polygon, point, text):
    """A label at point, on a piece of the top cell's metal that lies within polygon."""
    reach = TRUNK // 2
    spot = db.Region(db.Box(point.x - reach, point.y - reach, point.x + reach, point.y + reach))
    top.shapes(primitives.layer(top.layout(), metal)).insert(spot & db.Region(polygon))
    primitives.label(top, metal, text, point)


# CAPACITORS

def capacitors(top, sizing, trunks, centre, ceiling):
    """The two capacitors either side of the trunks, under ceiling, each bottom plate on its near trunk.

    The left one is the right one's mirror image. Their top plates cross the centre in met4 to the
    far trunk, the left one's above the right one's. Returns the box of their bottom plates.
    """
    layout = top.layout()
    cap = primitives.mim_cap(layout, "integrator_mim", sizing["mim_w_um"], sizing["mim_l_um"])
    capm = cap.cell.bbox_per_layer(primitives.layer(layout, "capm"))
    near, far = trunks["OUTN"], trunks["OUTP"]

    # The right capm keeps clear of the other trunks, and its top pad of the left connector's via3
    unrelated = max(box.right for net, box in trunks.items() if net != "OUTN") + PLATE_CLEARANCE
    connector = near.center().x + VIA3_REACH + primitives.MET4_SPACE - (cap.top.left - capm.left)
    right = db.Trans(max(unrelated, connector) - capm.left, ceiling - cap.bottom.top)
    left = db.Trans(2 * centre, 0) * db.Trans(db.Trans.M90) * right
    plates = {}
    for side, trans in (("left", left), ("right", right)):
        top.insert(db.CellInstArray(cap.cell.cell_index(), trans))
        plates[side] = (cap.top.transformed(trans), cap.bottom.transformed(trans))

    # BOTTOM PLATES TO THEIR TRUNKS
    plate = plates["right"][1]
    primitives.rect(top, "met3", near.left, plate.bottom, plate.left, plate.top)
    plate = plates["left"][1]
    primitives.rect(top, "met3", plate.right, plate.bottom, far.right, plate.top)

    # TOP PLATES ACROSS THE CENTRE
    middle = plate.center().y
    offset = (CONNECTOR + primitives.MET4_SPACE) // 2
    for side, trunk, y in (("left", near, middle + offset), ("right", far, middle - offset)):
        x = trunk.center().x
        end = x + VIA3_REACH if side == "left" else x - VIA3_REACH
        primitives.rect(top, "met4", plates[side][0].center().x, y - CONNECTOR // 2, end, y + CONNECTOR // 2)
        primitives.square(top, "via3", x, y, primitives.VIA3)
    return plates["left"][1] + plates["right"][1]


# CHANNEL TO NODE_LOAD

def drop(top, x, y, pin):
    """met3 at x from the row at y down onto a pin of node_load."""
    metal, point, polygon = pin
    if metal != "met3":
        raise ValueError(f"node_load's pin at {point} is on {metal}; the channel reaches met3 pins only")
    box = polygon.bbox()
    primitives.rect(top, "met3", x - TRUNK // 2, y + TRUNK // 2, x + TRUNK // 2, box.top)
    inside = db.Region(db.Box(x - TRUNK // 2, point.y, x + TRUNK // 2, box.top)) & db.Region(polygon)
    top.shapes(primitives.layer(top.layout(), "met3")).insert(inside)


def route(top, trunk, y, pin):
    """A trunk down to the row at y, along the row in met4 to the pin's x and down onto the pin."""
    x = trunk.center().x
    target = pin[1].x
    primitives.rect(top, "met3", trunk.left, y - TRUNK // 2, trunk.right, trunk.bottom)
    if target != x:
        for end in (x, target):
            primitives.square(top, "via3", end, y, primitives.VIA3)
        primitives.rect(top, "met4", min(x, target) - VIA3_REACH, y - ROW // 2,
                        max(x, target) + VIA3_REACH, y + ROW // 2)
    drop(top, target, y, pin)


# SUPPLIES

def ground(top, ring, width, pin, load_metal):
    """met1 straps of the ring's width from the stack's bottom ring side down onto node_load's VSS
    metal, at both ends of the side. Returns them."""
    metal, point, polygon = pin
    if metal != "met1":
        raise ValueError(f"node_load's VSS label is on {metal}, not on its ring's met1")
    ground_metal = db.Region(polygon)
    others = load_metal - ground_metal
    span = polygon.bbox()
    left, right = max(ring.left, span.left), min(ring.right, span.right)
    if right - left < 2 * width:
        raise ValueError("node_load's VSS metal lies beside the stack, out of reach of a straight strap")
    straps = []
    for x in (left + width // 2, right - width // 2):
        column = db.Region(db.Box(x - width // 2, span.bottom, x + width // 2, ring.bottom))
        reach = (ground_metal & column).bbox()
        strap = db.Box(x - width // 2, reach.top, x + width // 2, ring.bottom + width)
        if others.interacting(db.Region(strap.enlarged(width, 0))).count():
            raise ValueError(f"a VSS strap at x = {x} nm would pass other met1 of node_load")
        straps.append(primitives.draw(top, "met1", strap))
    return straps


# CELL

def build(sizing):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("integrator")
    units = sizing["units"]
    if units < 1:
        raise ValueError(f"integrator: units must be at least 1, found {units}")

    # GM UNITS, STACKED ON SHARED RING SIDES
    unit = gm_unit.build(sizing["gm_unit"], layout)
    outer, inner = ring_sides(unit)
    pitch = inner.top - outer.bottom
    placements = [db.Trans(0, index * pitch) for index in range(units)]
    for trans in placements:
        top.insert(db.CellInstArray(unit.cell_index(), trans))
    centre = outer.center().x
    ports = labels(unit)

    # LOSS_TRIM ON THE STACK
    # Its ring stands on the top unit's ring and its straps continue the units' trunks
    trim = loss_trim.build(sizing["loss_trim"], layout)
    trim_ports = labels(trim)
    shift = ports["OUTP"][1].x - trim_ports["OUTP"][1].x
    misplaced = [net for net in ("OUTN", "VBN") if trim_ports[net][1].x + shift != ports[net][1].x]
    if misplaced:
        raise ValueError(f"the loss_trim's {', '.join(misplaced)} strap does not line up with the units' trunk")
    trim_outer, _ = ring_sides(trim)
    trim_place = db.Trans(shift, outer.top + placements[-1].disp.y - trim_outer.bottom)
    top.insert(db.CellInstArray(trim.cell_index(), trim_place))
    reach = {}
    for net in ("OUTP", "OUTN", "VBN"):
        metal, point = trim_ports[net]
        reach[net] = piece(metal_region(trim, metal, trim_place), trim_place * point).bbox().top
    # Both outputs run up to the higher of their straps, so that the node's two wires stay mirror images
    reach["OUTP"] = reach["OUTN"] = max(reach["OUTP"], reach["OUTN"])

    # TRUNKS THROUGH THE STACK
    ceiling = outer.bottom - STACK_GAP
    trunks = {}
    for net in ("OUTP", "OUTN", "VBN"):
        metal, point = ports[net]
        strap = piece(metal_region(unit, metal), point).bbox()
        trunks[net] = db.Box(strap.left, ceiling, strap.right, reach[net])
        primitives.draw(top, "met3", trunks[net])

    plates = capacitors(top, sizing, trunks, centre, ceiling)

    # NODE_LOAD UNDER THE CHANNEL, ITS PORTS FACING UP
    load = node_load.build(sizing["node_load"], layout)
    found = labels(load)
    missing = [net for net in LOAD_PORTS if net not in found]
    if missing:
        raise ValueError(f"node_load has no label for {', '.join(missing)}")
    extent = load.bbox()
    turn = db.Trans.R0 if found["OUTP"][1].y > extent.center().y else db.Trans.M0
    middle = (found["OUTP"][1].x + found["OUTN"][1].x) // 2
    # The met3 that drops from the rows to node_load is unrelated to the plates above it
    rows = [plates.bottom + primitives.MET3_ENCLOSES_CAPM - PLATE_CLEARANCE - ROW // 2 - index * ROW_PITCH
            for index in range(2)]
    turned = extent.transformed(db.Trans(turn))
    place = db.Trans(centre - middle, rows[-1] - ROW // 2 - LOAD_GAP - turned.top) * db.Trans(turn)
    top.insert(db.CellInstArray(load.cell_index(), place))
    pins = {}
    for net in LOAD_PORTS:
        metal, point = found[net]
        point = place * point
        pins[net] = (metal, point, piece(metal_region(load, metal, place), point))

    # CHANNEL
    # The outputs share the upper row as mirror images; VBN takes the lower one
    for net, y in (("OUTP", rows[0]), ("OUTN", rows[0]), ("VBN", rows[1])):
        route(top, trunks[net], y, pins[net])

    # INPUTS ACROSS THE UNITS
    for net in ("INP", "INN"):
        metal, point = ports[net]
        ys = [point.y + trans.disp.y for trans in placements]
        primitives.rect(top, "met3", point.x - TRUNK // 2, min(ys) - TRUNK, point.x + TRUNK // 2, max(ys) + TRUNK)
        for y in ys:
            primitives.square(top, "via2", point.x, y, primitives.VIA2)
        primitives.label(top, "met3", net, db.Point(point.x, ys[0]))

    # SUPPLIES
    width = inner.bottom - outer.bottom
    straps = ground(top, outer, width, pins["VSS"], metal_region(load, "met1", place))

    # PORT LABELS
    primitives.label(top, "met1", "VSS", straps[0].center())
    for net in ("OUTP", "OUTN", "VBN"):
        primitives.label(top, "met3", net, trunks[net].center())
    for net in ("VCM", "VDD"):
        metal, point, polygon = pins[net]
        cover(top, metal, polygon, point, net)

    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    return layout


def draw(sizing_path):
    return build(read_sizing(sizing_path))


def main(argv=None):
    return primitives.command("integrator", draw, argv)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

GRID = 5  # nm, every coordinate below is in nm

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL_PURPOSE = 5

# FRONT END RULES
DIFF_SPACE = 270
POLY_ENDCAP = 130
POLY_SPACE = 210
IMPLANT_ENCLOSES_DIFF = 125
MARKER_ENCLOSES_GATE = 180
NWELL_ENCLOSES_DIFF = 180
NWELL_WIDTH = 840
LICON = 170
LICON_SPACE = 170
LICON_TO_GATE = 55
DIFF_ENCLOSES_LICON = 60  # licon.5c, at the ends of a strip
TAP_ENCLOSES_LICON = 120
POLY_ENCLOSES_LICON = 50
POLY_ENCLOSES_LICON_END = 80
GATE_CONTACT_GAP = 250  # poly licon to diffusion, 190 by licon.14
NPC_ENCLOSES_LICON = 100

# BACK END RULES
LI_WIDTH = 170
LI_SPACE = 170
LI_ENCLOSES_LICON_END = 80
MCON = 170
MCON_SPACE = 190
MET1_ENCLOSES_MCON_END = 60
VIA = 150
VIA_SPACE = 170
VIA2 = 200
VIA2_SPACE = 200
VIA3 = 200
VIA3_SPACE = 200
MET3_ENCLOSES_VIA2 = 65
MET4_ENCLOSES_VIA3 = 65
MET4_WIDTH = 300
MET4_SPACE = 300
MIN_AREA = {"li1": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}  # nm2

# MIM CAPACITOR RULES
CAPM_WIDTH = 1000
CAPM_SPACE = 840
BOTTOM_PLATE_SPACE = 1200  # Magic asks 1.34 um from a capm to unrelated met3
MET3_ENCLOSES_CAPM = 140
CAPM_ENCLOSES_VIA3 = 140
CAPM_TO_VIA2 = 140

# Pads and wires of the generators
STRIP_METAL = 260  # takes a via1 across, as well as an mcon
PAD_LENGTH = 350   # holds the met1 and li1 minimum areas at that width
GATE_LI = LICON + 2 * LI_ENCLOSES_LICON_END
GATE_LI_HEIGHT = 230  # meets the li1 minimum area

METALS = ("li1", "met1", "met2", "met3", "met4")


@dataclasses.dataclass(frozen=True)
class Cut:
    layer: str
    size: int
    space: int
    below: int  # pad margin of the lower metal, on every side
    above: int  # and of the upper metal


CUTS = {
    "li1": Cut("mcon", MCON, MCON_SPACE, 80, 60),
    "met1": Cut("via", VIA, VIA_SPACE, 85, 85),
    "met2": Cut("via2", VIA2, VIA2_SPACE, 85, 65),
    "met3": Cut("via3", VIA3, VIA3_SPACE, 90, MET4_ENCLOSES_VIA3),
}


@dataclasses.dataclass(frozen=True)
class Flavor:
    polarity: str          # "n" or "p"
    markers: tuple         # layers drawn over the whole row, such as the threshold implant
    min_length: int
    min_width: int


# A thick-oxide flavor adds its oxide marker here and its own front end spacings.
FLAVORS = {
    "nfet_01v8_lvt": Flavor("n", ("lvtn",), 150, 420),
    "pfet_01v8_lvt": Flavor("p", ("lvtn",), 350, 420),
}


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(um):
    return snap(um * 1000)


def snap_up(value):
    return int(math.ceil(value / GRID)) * GRID


def layer(layout, name):
    number, purpose = LAYERS[name]
    return layout.layer(number, purpose)


def rect(cell, name, left, bottom, right, top):
    shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def square(cell, name, x, y, size):
    return rect(cell, name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def draw(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, metal, text, point):
    number, _ = LAYERS[metal]
    cell.shapes(cell.layout().layer(number, LABEL_PURPOSE)).insert(db.Text(text, db.Trans(point)))


def positions(start, end, size, space):
    """Centres of as many cuts of one size as fit between start and end, the row centred."""
    count = max(1, (end - start - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    first = start + (end - start - used) // (2 * GRID) * GRID + size // 2
    return [first + index * (size + space) for index in range(count)]


def cuts(cell, name, area, size, space):
    """A centred array of square cuts inside area; at least one, even where area is too small."""
    placed = []
    for x in positions(area.left, area.right, size, space):
        for y in positions(area.bottom, area.top, size, space):
            placed.append(square(cell, name, x, y, size))
    return placed


def stretch(box, length):
    """box grown up and down about its centre until it is at least length tall."""
    if box.height() < length:
        return box.enlarged(0, snap_up((length - box.height()) / 2))
    return box


# MOSFET ROWS

@dataclasses.dataclass(frozen=True)
class Pad:
    net: str
    li: db.Box
    metal: db.Box

    @property
    def x(self):
        return self.metal.center().x

    @property
    def y(self):
        return self.metal.center().y

    def transformed(self, trans):
        return Pad(self.net, self.li.transformed(trans), self.metal.transformed(trans))


@dataclasses.dataclass
class MosRow:
    """A row's cell and, in the coordinates it is placed in, its strip and gate contacts."""
    cell: db.Cell
    device: str
    strips: list
    gates: list
    diffusions: list

    @property
    def extent(self):
        box = db.Box()
        for diffusion in self.diffusions:
            box += diffusion
        return box

    def placed(self, trans):
        return MosRow(self.cell, self.device, [pad.transformed(trans) for pad in self.strips],
                      [pad.transformed(trans) for pad in self.gates],
                      [box.transformed(trans) for box in self.diffusions])


def flavor(device):
    if device not in FLAVORS:
        raise ValueError(f"no layout for device {device!r}; drawn devices are {', '.join(FLAVORS)}")
    return FLAVORS[device]


def least_pitch(length):
    head = max(length, LICON + 2 * POLY_ENCLOSES_LICON)
    return max(length + 2 * LICON_TO_GATE + LICON, head + POLY_SPACE, GATE_LI + LI_SPACE)


def mos_row(layout, name, device, width, length, nets, gate_nets=None, pitch=0):
    """One diffusion of len(nets) - 1 fingers, width and length in um, gate contacts below it.

    nets names each source/drain strip from left to right, gate_nets each gate. The diffusion
    runs from (0, 0); gate contacts sit under y = 0, so rotate the row to put them on top.
    """
    kind = flavor(device)
    fingers = len(nets) - 1
    if fingers < 1:
        raise ValueError(f"{name}: a row needs at least two strips, found {len(nets)}")
    gate_nets = list(gate_nets) if gate_nets is not None else ["G"] * fingers
    if len(gate_nets) != fingers:
        raise ValueError(f"{name}: {fingers} fingers but {len(gate_nets)} gate nets")
    w, l = nm(width), nm(length)
    if w < kind.min_width or l < kind.min_length:
        raise ValueError(f"{name}: {device} W={width} L={length} is below the least "
                         f"W={kind.min_width / 1000} L={kind.min_length / 1000} um")
    if l % (2 * GRID):
        raise ValueError(f"{name}: L={length} um puts the gate centres off the {GRID} nm grid")

    pitch = math.ceil(max(pitch, least_pitch(l)) / (2 * GRID)) * 2 * GRID
    # End strips as wide as the inner ones keep a strap over them clear of the gate stubs
    end = (pitch - l) // 2 + LICON // 2 + DIFF_ENCLOSES_LICON
    gate_x = [end + l // 2 + index * pitch for index in range(fingers)]
    total = 2 * end + (fingers - 1) * pitch + l
    strip_x = [LICON // 2 + DIFF_ENCLOSES_LICON] + [x + pitch // 2 for x in gate_x[:-1]]
    strip_x.append(total - strip_x[0])

    cell = layout.create_cell(name)
    diffusion = rect(cell, "diff", 0, 0, total, w)

    # IMPLANTS AND WELL
    implant = "nsdm" if kind.polarity == "n" else "psdm"
    draw(cell, implant, diffusion.enlarged(IMPLANT_ENCLOSES_DIFF, IMPLANT_ENCLOSES_DIFF))
    for marker in kind.markers:
        draw(cell, marker, diffusion.enlarged(MARKER_ENCLOSES_GATE, MARKER_ENCLOSES_GATE))
    if kind.polarity == "p":
        rise = max(NWELL_ENCLOSES_DIFF, snap_up((NWELL_WIDTH - w) / 2))
        draw(cell, "nwell", diffusion.enlarged(NWELL_ENCLOSES_DIFF, rise))

    # SOURCE AND DRAIN STRIPS
    strips = []
    for x, net in zip(strip_x, nets):
        column = positions(DIFF_ENCLOSES_LICON, w - DIFF_ENCLOSES_LICON, LICON, LICON_SPACE)
        for y in column:
            square(cell, "licon", x, y, LICON)
        li = db.Box(x - LI_WIDTH // 2, column[0] - LICON // 2 - LI_ENCLOSES_LICON_END,
                    x + LI_WIDTH // 2, column[-1] + LICON // 2 + LI_ENCLOSES_LICON_END)
        li = draw(cell, "li1", stretch(li, PAD_LENGTH))
        contacts = cuts(cell, "mcon", db.Box(li.left, li.bottom, li.right, li.top), MCON, MCON_SPACE)
        metal = db.Box(x - STRIP_METAL // 2, contacts[0].bottom - MET1_ENCLOSES_MCON_END,
                       x + STRIP_METAL // 2, contacts[-1].top + MET1_ENCLOSES_MCON_END)
        strips.append(Pad(net, li, draw(cell, "met1", stretch(metal, PAD_LENGTH))))

    # GATES AND THEIR CONTACTS
    head = max(l, LICON + 2 * POLY_ENCLOSES_LICON)
    contact_top = -GATE_CONTACT_GAP
    contact_bottom = contact_top - LICON
    gates = []
    for x, net in zip(gate_x, gate_nets):
        rect(cell, "poly", x - l // 2, contact_bottom - POLY_ENCLOSES_LICON_END, x + l // 2, w + POLY_ENDCAP)
        rect(cell, "poly", x - head // 2, contact_bottom - POLY_ENCLOSES_LICON_END,
             x + head // 2, contact_top + POLY_ENCLOSES_LICON_END)
        rect(cell, "licon", x - LICON // 2, contact_bottom, x + LICON // 2, contact_top)
        middle = (contact_top + contact_bottom) // 2
        li = rect(cell, "li1", x - GATE_LI // 2, middle - GATE_LI_HEIGHT // 2,
                  x + GATE_LI // 2, middle + GATE_LI_HEIGHT // 2)
        rect(cell, "mcon", x - MCON // 2, contact_bottom, x + MCON // 2, contact_top)
        metal = db.Box(x - STRIP_METAL // 2, contact_bottom - MET1_ENCLOSES_MCON_END,
                       x + STRIP_METAL // 2, contact_top + MET1_ENCLOSES_MCON_END)
        gates.append(Pad(net, li, draw(cell, "met1", stretch(metal, PAD_LENGTH))))
    reach = LICON // 2 + NPC_ENCLOSES_LICON
    rect(cell, "npc", gate_x[0] - reach, contact_bottom - NPC_ENCLOSES_LICON,
         gate_x[-1] + reach, contact_top + NPC_ENCLOSES_LICON)

    return MosRow(cell, device, strips, gates, [diffusion])


def abut(layout, name, rows, space=DIFF_SPACE):
    """Rows side by side, left to right, their diffusions space apart, under one implant."""
    cell = layout.create_cell(name)
    placed = []
    x = 0
    for row in rows:
        extent = row.extent
        trans = db.Trans(x - extent.left, 0)
        cell.insert(db.CellInstArray(row.cell.cell_index(), trans))
        placed.append(row.placed(trans))
        x += extent.width() + space
    joined = MosRow(cell, rows[0].device, [pad for row in placed for pad in row.strips],
                    [pad for row in placed for pad in row.gates], [box for row in placed for box in row.diffusions])

    # Cover the slivers that the rows' own implants leave between them
    kind = flavor(rows[0].device)
    extent = joined.extent
    implant = "nsdm" if kind.polarity == "n" else "psdm"
    draw(cell, implant, extent.enlarged(IMPLANT_ENCLOSES_DIFF, IMPLANT_ENCLOSES_DIFF))
    for marker in kind.markers:
        draw(cell, marker, extent.enlarged(MARKER_ENCLOSES_GATE, MARKER_ENCLOSES_GATE))
    if kind.polarity == "p":
        rise = max(NWELL_ENCLOSES_DIFF, snap_up((NWELL_WIDTH - extent.height()) / 2))
        draw(cell, "nwell", extent.enlarged(NWELL_ENCLOSES_DIFF, rise))
    return joined


# GUARD RINGS

@dataclasses.dataclass(frozen=True)
class Ring:
    cell: db.Cell
    inner: db.Box
    outer: db.Box


def ring_boxes(inner, width, grow=0):
    outer = inner.enlarged(width + grow, width + grow)
    inside = inner.enlarged(-grow, -grow)
    return [db.Box(outer.left, outer.bottom, outer.right, inside.bottom),
            db.Box(outer.left, inside.top, outer.right, outer.top),
            db.Box(outer.left, inside.bottom, inside.left, inside.top),
            db.Box(inside.right, inside.bottom, outer.right, inside.top)]


def guard_ring(layout, name, inner, polarity="p", width=LICON + 2 * TAP_ENCLOSES_LICON):
    """A closed tap ring around inner: P+ in the substrate, or N+ in an n-well that fills the ring."""
    cell = layout.create_cell(name)
    for side in ring_boxes(inner, width):
        for level in ("tap", "li1", "met1"):
            draw(cell, level, side)
    implant = "psdm" if polarity == "p" else "nsdm"
    for side in ring_boxes(inner, width, IMPLANT_ENCLOSES_DIFF):
        draw(cell, implant, side)
    outer = inner.enlarged(width, width)
    if polarity == "n":
        draw(cell, "nwell", outer.enlarged(NWELL_ENCLOSES_DIFF, NWELL_ENCLOSES_DIFF))

    # CONTACTS ALONG THE SIDES
    for level, size, space in (("licon", LICON, LICON_SPACE), ("mcon", MCON, MCON_SPACE)):
        margin = (width - size) // 2
        for bottom in (outer.bottom + margin, inner.top + margin):
            cuts(cell, level, db.Box(outer.left + margin, bottom, outer.right - margin, bottom + size), size, space)
        for left in (outer.left + margin, inner.right + margin):
            cuts(cell, level, db.Box(left, inner.bottom + space, left + size, inner.top - space), size, space)
    return Ring(cell, inner, outer)


# VIA STACKS

def via_stack(cell, centre, bottom="li1", top="met3", columns=1, rows=1):
    """Cuts from bottom up to top at centre, with a landing pad on every metal: {metal: pad box}."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[lower]
        width = columns * cut.size + (columns - 1) * cut.space
        height = rows * cut.size + (rows - 1) * cut.space
        array = db.Box(centre.x - width // 2, centre.y - height // 2, centre.x + width // 2, centre.y + height // 2)
        cuts(cell, cut.layer, array, cut.size, cut.space)
        for metal, enclosure in ((lower, cut.below), (upper, cut.above)):
            pad = array.enlarged(enclosure, enclosure)
            pads[metal] = pads[metal] + pad if metal in pads else pad
    for metal, pad in pads.items():
        if pad.area() <= MIN_AREA[metal]:
            side = snap_up(math.sqrt(MIN_AREA[metal])) + 2 * GRID
            pad = pad + db.Box(centre.x - side // 2, centre.y - side // 2, centre.x + side // 2, centre.y + side // 2)
        pads[metal] = draw(cell, metal, pad)
    return pads


# MIM CAPACITORS

@dataclasses.dataclass(frozen=True)
class MimCap:
    """A capacitor's cell and, in its coordinates, the plates' metal and the bottom plate's via2 landing."""
    cell: db.Cell
    top: db.Box
    bottom: db.Box
    landing: db.Box


def mim_cap(layout, name, width, length):
    """One sky130_fd_pr__cap_mim_m3_1 with a capm of width by length um, from (0, 0), width along x.

    The model's w and l are the capm's sides. The met3 bottom plate reaches further left of the
    capm, where via2 cuts fit inside landing; the met4 top pad covers the via3 array. Other met3
    keeps BOTTOM_PLATE_SPACE from the bottom plate.
    """
    if not (width > 0 and length > 0):
        raise ValueError(f"{name}: a capacitor of {width} by {length} um has no area")
    w, l = nm(width), nm(length)
    if min(w, l) < CAPM_WIDTH:
        raise ValueError(f"{name}: capm of {width} by {length} um is below the least capm width "
                         f"of {CAPM_WIDTH / 1000} um")

    cell = layout.create_cell(name)
    plate = rect(cell, "capm", 0, 0, w, l)
    contacts = cuts(cell, "via3", plate.enlarged(-CAPM_ENCLOSES_VIA3, -CAPM_ENCLOSES_VIA3), VIA3, VIA3_SPACE)
    array = db.Box()
    for contact in contacts:
        array += contact
    top = draw(cell, "met4", array.enlarged(MET4_ENCLOSES_VIA3, MET4_ENCLOSES_VIA3))

    # BOTTOM PLATE AND ITS LANDING
    margin = CAPM_TO_VIA2 + VIA2 + MET3_ENCLOSES_VIA2
    bottom = plate.enlarged(MET3_ENCLOSES_CAPM, MET3_ENCLOSES_CAPM)
    bottom = draw(cell, "met3", db.Box(-margin, bottom.bottom, bottom.right, bottom.top))
    landing = db.Box(bottom.left + MET3_ENCLOSES_VIA2, bottom.bottom + MET3_ENCLOSES_VIA2,
                     -CAPM_TO_VIA2, bottom.top - MET3_ENCLOSES_VIA2)
    return MimCap(cell, top, bottom, landing)


# COMMAND LINE

def command(name, draw, argv=None):
    """The generators' command line: draw(sizing path) gives a layout, which is written to --out."""
    parser = argparse.ArgumentParser(prog=f"python3 -m layout.{name}",
                                     description=f"Draw the {name} layout from the sizing file.")
    parser.add_argument("--sizing", default="design/vco.sizing.toml")
    parser.add_argument("--out", default=f"build/gds/{name}.gds")
    arguments = parser.parse_args(argv)
    try:
        layout = draw(arguments.sizing)
    except ValueError as error:  # SizingError is one too
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # No timestamps, so a rebuild from the same sizing gives the same bytes as the one signoff hashed
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(out), options)
    box = layout.top_cell().dbbox()
    print(f"wrote {arguments.out} ({box.width():.2f} x {box.height():.2f} um)")
    return 0

import sys

import klayout.db as db

from nanoquad import render
from nanoquad.render import SizingError

from . import primitives
from .gm_unit import (CLEARANCE, MARGIN, SOURCES, STRAPS, TAIL_PITCH, TRACK_PITCH, VIA2_REACH, VIA_REACH, chain,
                      drains_and_sources, dummy, place, real, strap, tie_dummies, track, wire)
from .node_load import cover, span

PORTS = ("OUTP", "OUTN", "VBN", "VSS")

# Every finger as (drain, gate, source)
DEVICES = {
    "xa1": ("OUTN", "OUTP", "s1"), "xb1": ("OUTP", "OUTN", "s1"),
    "xa2": ("OUTN", "OUTP", "s2"), "xb2": ("OUTP", "OUTN", "s2"),
    "xt1": ("s1", "VBN", "VSS"), "xt2": ("s2", "VBN", "VSS"),
}
# Pair two is drawn as pair one's mirror image with these nets swapped
MIRROR = {"OUTP": "OUTN", "OUTN": "OUTP", "s1": "s2", "s2": "s1"}
BIG_ROWS = 4

# Rows and wires, nm
METAL_SPACE = 140  # met1 and met2
NPC_SPACE = 270
# A gate contact's poly clear of the endcap of the row below it
ROW_GAP = (primitives.GATE_CONTACT_GAP + primitives.LICON + primitives.POLY_ENCLOSES_LICON_END
           + primitives.POLY_SPACE + primitives.POLY_ENDCAP)
# Two gate contact bands facing each other, npc apart
SMALL_GAP = 2 * (primitives.GATE_CONTACT_GAP + primitives.LICON + primitives.NPC_ENCLOSES_LICON) + NPC_SPACE
BAR = primitives.STRIP_METAL  # met1 jog height


def read_sizing(path):
    """The [loss_trim] values that the layout draws."""
    trim = render.load(path)["loss_trim"]
    values = {key: kind(trim[key]) for key, kind in render.LOSS_TRIM.items()}
    for key in ("device", "tail_device"):
        if values[key] not in primitives.FLAVORS:
            raise SizingError(f"{path}: [loss_trim] {key} {values[key]!r} has no layout "
                              f"(drawn: {', '.join(primitives.FLAVORS)})")

    # The small finger's gate sits over the middle strip of its big device, which is the source only
    # when each of the four big rows holds 2, 6, 10 ... fingers of it
    per_row, rest = divmod(values["ratio"] * values["small_fingers"], BIG_ROWS)
    if values["small_fingers"] != 1 or rest or per_row % 4 != 2:
        raise SizingError(f"{path}: [loss_trim] ratio {values['ratio']} with {values['small_fingers']} small fingers "
                          f"has no layout; it draws one small finger and 8, 24, 40 ... big ones")
    if values["tail_fingers"] < 2:
        raise SizingError(f"{path}: [loss_trim] tail_fingers {values['tail_fingers']} must be at least 2, "
                          f"to split each tail between the two tail rows")
    return values


# ROWS

def mirrored(strips, gates):
    return [MIRROR.get(net, net) for net in reversed(strips)], [MIRROR.get(net, net) for net in reversed(gates)]


def row(layout, name, device, width, length, groups, pitch=0):
    """Pair one's diffusions on the left, pair two's as their mirror image on the right, a shorted dummy at either end."""
    halves = groups + [mirrored(strips, gates) for strips, gates in reversed(groups)]
    parts = [dummy(layout, f"{name}_dummy_left", device, width, length, pitch)]
    for number, (strips, gates) in enumerate(halves):
        parts.append(primitives.mos_row(layout, f"{name}_{number}", device, width, length, strips, gates, pitch))
    parts.append(dummy(layout, f"{name}_dummy_right", device, width, length, pitch))
    return primitives.abut(layout, name, parts)


def input_row(layout, name, sizing):
    """A quarter of each big device, sources inside and drains at the ends of each diffusion."""
    count = sizing["ratio"] * sizing["small_fingers"] // BIG_ROWS
    return row(layout, name, sizing["device"], sizing["finger_w_um"], sizing["input_l_um"],
               chain(["xa1"] * count, DEVICES))


def small_row(layout, name, sizing, big):
    """xb1 with its gate over the middle source strip of xa1 in the big row, xa2 mirrored, and dummies in
    line with those of the big row."""
    device, width, length = sizing["device"], sizing["finger_w_um"], sizing["input_l_um"]
    first = big.diffusions[1]
    strips = sorted((pad for pad in big.strips if first.left <= pad.x <= first.right), key=lambda pad: pad.x)
    centroid = strips[len(strips) // 2]
    if centroid.net != "s1":
        raise ValueError(f"{name}: the middle strip of xa1 is on {centroid.net}, not on its source")

    nets = chain(["xb1"], DEVICES, outer="s1")[0]
    small = primitives.mos_row(layout, f"{name}_0", device, width, length, *nets)
    other = primitives.mos_row(layout, f"{name}_1", device, width, length, *mirrored(*nets))
    left = centroid.x - small.gates[0].x
    axis = big.extent.left + big.extent.right  # twice the row's centre
    parts = [dummy(layout, f"{name}_dummy_left", device, width, length), small, other,
             dummy(layout, f"{name}_dummy_right", device, width, length)]
    lefts = [big.diffusions[0].left, left, axis - left - small.extent.width(), big.diffusions[-1].left]

    cell = layout.create_cell(name)
    placed = []
    for part, x in zip(parts, lefts):
        trans = db.Trans(x - part.extent.left, 0)
        cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
        placed.append(part.placed(trans))
    joined = primitives.MosRow(cell, device, [pad for mos in placed for pad in mos.strips],
                               [pad for mos in placed for pad in mos.gates], [box for mos in placed for box in mos.diffusions])
    cover(cell, [joined])
    return joined


def tail_row(layout, name, sizing, count):
    """count fingers of each tail, with a VSS strip on the inner end of each side."""
    groups = chain(["xt1"] * count, DEVICES, outer="VSS")
    if groups[-1][0][-1] != "VSS":
        groups = [(strips[::-1], gates[::-1]) for strips, gates in reversed(groups)]
    return row(layout, name, sizing["tail_device"], sizing["finger_w_um"], sizing["tail_l_um"], groups, TAIL_PITCH)


# WIRES

def join(cell, upper, lower):
    """met1 from each strip of lower to the strip of upper that lies over it."""
    for high, low in zip(real(upper.strips, upper), real(lower.strips, lower)):
        if (high.x, high.net) != (low.x, low.net):
            raise ValueError(f"strips of {upper.cell.name} and {lower.cell.name} do not line up")
        wire(cell, high.x, low.y, high.y)


def gate_segments(cell, mos):
    """A via on each gate of the row and, at the gates' height, a met2 piece from the gates of each output
    to its strap. Returns the height."""
    pads = real(mos.gates, mos)
    y = pads[0].y
    spans = {}
    for net in ("OUTP", "OUTN"):
        xs = [pad.x for pad in pads if pad.net == net]
        for x in xs:
            primitives.square(cell, "via", x, y, primitives.VIA)
        spans[net] = span(xs, [STRAPS[net]])
    if spans["OUTP"][1] + METAL_SPACE > spans["OUTN"][0]:
        raise ValueError(f"the OUTP and OUTN gate pieces of {mos.cell.name} overlap")
    for left, right in spans.values():
        track(cell, y, left, right)
    return y


def find(pads, x, net, what):
    for pad in pads:
        if pad.x == x and pad.net == net:
            return pad
    raise ValueError(f"no {net} {what} at x = {x} nm to take a small finger")


def hook_small(cell, small, above, below):
    """Each small finger's drain straight up to a gate pad of its net in the row above, its source by a
    jog to the middle source strip of that row, and its gate by a jog to the outer drain strip of its net
    in the row below."""
    strips = real(small.strips, small)
    bar = primitives.snap((max(pad.metal.top for pad in strips) + min(pad.metal.bottom for pad in above.gates)) / 2)
    if min(pad.metal.bottom for pad in above.gates) - max(pad.metal.top for pad in strips) < BAR + 2 * METAL_SPACE:
        raise ValueError("no room for the small fingers' source jogs")
    half = primitives.STRIP_METAL // 2
    for box in small.diffusions[1:-1]:
        gate = next(pad for pad in small.gates if box.left < pad.x < box.right)
        source, drain = sorted((pad for pad in strips if box.left < pad.x < box.right),
                               key=lambda pad: pad.net not in SOURCES)
        wire(cell, drain.x, drain.y, find(above.gates, drain.x, drain.net, "gate").y)

        middle = find(above.strips, gate.x, source.net, "strip")
        wire(cell, source.x, source.y, bar)
        primitives.rect(cell, "met1", min(source.x, gate.x) - half, bar - BAR // 2,
                        max(source.x, gate.x) + half, bar + BAR // 2)
        wire(cell, gate.x, bar, middle.y)

        targets = [pad for pad in real(below.strips, below) if pad.net == gate.net]
        target = min(targets, key=lambda pad: (abs(pad.x - gate.x), -abs(pad.x)))
        primitives.rect(cell, "met1", min(target.x, gate.x) - half, gate.metal.bottom,
                        max(target.x, gate.x) + half, gate.metal.top)
        wire(cell, target.x, target.y, gate.y)


# CELL

def build(sizing, layout=None):
    """Draw loss_trim into layout and return its cell; with no layout, return a new layout that holds it alone."""
    alone = layout is None
    if alone:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell("loss_trim")

    big = input_row(layout, "loss_trim_input", sizing)
    small = small_row(layout, "loss_trim_small", sizing, big)
    upper_count = (sizing["tail_fingers"] + 1) // 2
    upper_tail = tail_row(layout, "loss_trim_tail_a", sizing, upper_count)
    lower_tail = tail_row(layout, "loss_trim_tail_b", sizing, sizing["tail_fingers"] - upper_count)

    # INPUT ROWS, TOP DOWN
    # Two big rows over the small one and their mirror images under it put the centroid of every big
    # device on the small row. The rows of each pair face the same way, so their strips join straight.
    bottom, ceiling = (lambda mos: mos.extent.bottom), (lambda mos: mos.extent.top)
    one = place(top, big, db.Trans.R0, bottom, 0)
    two = place(top, big, db.Trans.R0, ceiling, one.extent.bottom - ROW_GAP)
    middle = place(top, small, db.Trans.R0, ceiling, two.extent.bottom - SMALL_GAP)
    three = place(top, big, db.Trans.M0, ceiling, middle.extent.bottom - SMALL_GAP)
    four = place(top, big, db.Trans.M0, ceiling, three.extent.bottom - ROW_GAP)

    # TAIL ROWS BEYOND THE CHANNELS
    upper_tracks = [one.extent.top + MARGIN + index * TRACK_PITCH for index in range(3)]
    tail_one = place(top, upper_tail, db.Trans.M0, bottom, upper_tracks[-1] + MARGIN)
    lower_tracks = [four.extent.bottom - MARGIN - index * TRACK_PITCH for index in range(3)]
    tail_two = place(top, lower_tail, db.Trans.R0, ceiling, lower_tracks[-1] - MARGIN)

    # DRAINS AND SOURCES
    # The outputs swap tracks between the two channels to see the same wiring. Each pair's drains lie
    # on its own side, so an output track runs from them to its strap only.
    above, upper_segments = drains_and_sources(top, one, tail_one, upper_tracks, ["OUTP", "OUTN", "s"], STRAPS)
    below, lower_segments = drains_and_sources(top, four, tail_two, lower_tracks, ["OUTN", "OUTP", "s"], STRAPS)
    join(top, one, two)
    join(top, three, four)
    hook_small(top, middle, two, three)

    # Each common source keeps to its own half, and a met3 link joins its two channels there
    for net in SOURCES:
        left = max(upper_segments[net].left, lower_segments[net].left) + VIA2_REACH
        right = min(upper_segments[net].right, lower_segments[net].right) - VIA2_REACH
        if left > right:
            raise ValueError(f"the {net} pieces of the two channels leave no room for a link")
        strap(top, primitives.snap((left + right) / 2), [above["s"], below["s"]])

    # GATES AND OUTPUT STRAPS
    crossings = {net: [above[net], below[net]] for net in ("OUTP", "OUTN")}
    for mos in (one, two, three, four):
        y = gate_segments(top, mos)
        for net in crossings:
            crossings[net].append(y)
    for net, ys in crossings.items():
        strap(top, STRAPS[net], ys)

    # TAIL GATES
    bias = []
    for tail in (tail_one, tail_two):
        pads = real(tail.gates, tail)
        y = pads[0].y
        for pad in pads:
            primitives.square(top, "via", pad.x, y, primitives.VIA)
        track(top, y, *span([pad.x for pad in pads], [STRAPS["VBN"]]))
        bias.append(y)
    strap(top, STRAPS["VBN"], bias)

    # GUARD RING AND VSS
    inner = top.bbox().enlarged(CLEARANCE, CLEARANCE)
    ring = primitives.guard_ring(layout, "loss_trim_ring", inner, "p")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    width = ring.outer.right - ring.inner.right
    for tail, edge in ((tail_one, ring.inner.top + width // 2), (tail_two, ring.inner.bottom - width // 2)):
        for pad in real(tail.strips, tail):
            if pad.net == "VSS":
                wire(top, pad.x, min(pad.metal.bottom, edge), max(pad.metal.top, edge))
    for mos in (one, two, middle, three, four, tail_one, tail_two):
        tie_dummies(top, mos, ring)

    # PORT LABELS
    centre = middle.extent.center().y
    for net in ("OUTP", "OUTN", "VBN"):
        primitives.label(top, "met3", net, db.Point(STRAPS[net], centre))
    primitives.label(top, "met1", "VSS", db.Point(ring.outer.left + width // 2, ring.outer.center().y))

    top.transform(db.Trans(-ring.outer.left, -ring.outer.bottom))
    return layout if alone else top


def draw(sizing_path):
    return build(read_sizing(sizing_path))


def main(argv=None):
    return primitives.command("loss_trim", draw, argv)


if __name__ == "__main__":
    sys.exit(main())

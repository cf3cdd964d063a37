import sys

import klayout.db as db

from nanoquad import render
from nanoquad.render import SizingError

from . import primitives

SIZING_KEYS = {
    "device": str, "finger_w_um": float, "input_l_um": float, "ratio": int, "small_fingers": int,
    "tail_device": str, "tail_l_um": float, "tail_fingers": int, "phase_mim_um": float,
}
PORTS = ("INP", "INN", "OUTP", "OUTN", "VBN", "VSS")

# Every finger as (drain, gate, source)
DEVICES = {
    "xa1": ("OUTN", "INP", "s1"), "xb1": ("OUTP", "INN", "s1"),
    "xa2": ("OUTN", "INP", "s2"), "xb2": ("OUTP", "INN", "s2"),
    "xt1": ("s1", "VBN", "VSS"), "xt2": ("s2", "VBN", "VSS"),
}

# Routing, nm
TRACK = 300           # met2 track width
TRACK_PITCH = 600
MARGIN = 500          # diffusion or gate pad edge to the nearest track centre
STRAP = 400           # met3 strap width
STRAPS = {"VBN": 0, "OUTP": -800, "OUTN": 800}
LINKS = {"s1": 2400, "s2": 1600}  # distance from the centre of each common source's met3 link
SOURCES = ("s1", "s2")
PHASE_MIM_X = 4500    # centre to the near capm edge of each phase capacitor, clear of the links' met3
PLATE_BELOW_TRACK = 175  # capm edge below the INP track, so that the landing's via2 reaches it
INPUT_GAP = 1500      # between an INP track and the INN track beside it
LINK = 700            # met1 joining the two tracks of an input, beyond the outermost gate
TAIL_PITCH = 820      # leaves 150 nm of met1 between a VSS strap and a gate stub
SEGMENT_SPACE = 200   # between the s1 and s2 pieces of a source track
CLEARANCE = 340       # content to the inner edge of the guard ring
VIA_REACH = primitives.VIA // 2 + 85
VIA2_REACH = primitives.VIA2 // 2 + 200


def read_sizing(path):
    """The [gm_unit] values that the layout draws, from a sizing file that the renderer accepts."""
    unit = render.load(path)["gm_unit"]
    values = {key: kind(unit[key]) for key, kind in SIZING_KEYS.items()}
    for key in ("device", "tail_device"):
        if values[key] not in primitives.FLAVORS:
            raise SizingError(f"{path}: [gm_unit] {key} {values[key]!r} has no layout "
                              f"(drawn: {', '.join(primitives.FLAVORS)})")
    return values


# ROWS

def chain_length(devices, start, net, table=DEVICES):
    """How many fingers from start follow on from a strip on net, each sharing a strip with the last."""
    count = 0
    for name in devices[start:]:
        drain, _, source = table[name]
        if net == drain:
            net = source
        elif net == source:
            net = drain
        else:
            break
        count += 1
    return count


def chain(devices, table=DEVICES, outer=None):
    """Split a finger order into diffusions: [(strip nets, gate nets)], breaking only where no strip can be shared.

    table gives each finger's (drain, gate, source) nets. Where both ends of the first finger
    chain equally far, a diffusion starts on outer when given."""
    groups = []
    start = 0
    while start < len(devices):
        drain, _, source = table[devices[start]]
        sides = (source, drain) if source == outer else (drain, source)
        net = max(sides, key=lambda side: chain_length(devices, start, side, table))
        strips, gates = [net], []
        for name in devices[start:start + chain_length(devices, start, net, table)]:
            drain, gate, source = table[name]
            strips.append(source if strips[-1] == drain else drain)
            gates.append(gate)
        groups.append((strips, gates))
        start += len(gates)
    return groups


def dummy(layout, name, device, width, length, pitch=0):
    return primitives.mos_row(layout, name, device, width, length, ["VSS", "VSS"], ["VSS"], pitch)


def row(layout, name, device, width, length, orders, pitch=0, outer=None):
    """Diffusions for each finger order, side by side, with a shorted dummy at either end."""
    parts = [dummy(layout, f"{name}_dummy_left", device, width, length, pitch)]
    for number, devices in enumerate(orders):
        for part, (strips, gates) in enumerate(chain(devices, outer=outer)):
            parts.append(primitives.mos_row(layout, f"{name}_{number}_{part}", device, width, length,
                                            strips, gates, pitch))
    parts.append(dummy(layout, f"{name}_dummy_right", device, width, length, pitch))
    return primitives.abut(layout, name, parts)


def input_row(layout, name, sizing, small, big):
    """Pair one on the left and pair two on the right, their drains meeting in the middle."""
    orders = [["xa1"] * big + ["xb1"] * small, ["xa2"] * small + ["xb2"] * big]
    return row(layout, name, sizing["device"], sizing["finger_w_um"], sizing["input_l_um"],
               [order for order in orders if order])


def tail_row(layout, name, sizing, first):
    """Half of each tail, first on the left, with VSS strips at the ends to keep the sources' junctions small."""
    other = "xt2" if first == "xt1" else "xt1"
    half, odd = divmod(sizing["tail_fingers"], 2)
    if odd:
        raise ValueError(f"gm_unit: {sizing['tail_fingers']} tail fingers do not split into two rows")
    return row(layout, name, sizing["tail_device"], sizing["finger_w_um"], sizing["tail_l_um"],
               [[first] * half, [other] * half], TAIL_PITCH, outer="VSS")


def place(top, mos, fix, edge, target):
    """Place a row turned by fix, centred on x = 0, with the y of edge(placed row) moved to target."""
    turned = mos.placed(db.Trans(fix))
    extent = turned.extent
    trans = db.Trans(-(extent.left + extent.right) // 2, target - edge(turned)) * db.Trans(fix)
    top.insert(db.CellInstArray(mos.cell.cell_index(), trans))
    return mos.placed(trans)


def ends(mos):
    """Strips and gates of the two dummies, which hold the outermost diffusions, left one first."""
    dummies = sorted([mos.diffusions[0], mos.diffusions[-1]], key=lambda box: box.left)
    return [([pad for pad in mos.strips if box.contains(pad.metal.center())],
             [pad for pad in mos.gates if box.contains(db.Point(pad.x, box.center().y))]) for box in dummies]


def real(pads, mos):
    """The pads over the diffusions between the two dummies."""
    inner = mos.diffusions[1:-1]
    return [pad for pad in pads if any(box.left <= pad.x <= box.right for box in inner)]


# WIRES

def track(cell, y, left, right):
    return primitives.rect(cell, "met2", left, y - TRACK // 2, right, y + TRACK // 2)


def wire(cell, x, low, high):
    """A vertical met1 of pad width from low to high."""
    half = primitives.STRIP_METAL // 2
    primitives.rect(cell, "met1", x - half, low, x + half, high)


def stub(cell, pad, y):
    """met1 from a pad to the track at y, with a via1 on the track."""
    wire(cell, pad.x, min(pad.metal.bottom, y - VIA_REACH), max(pad.metal.top, y + VIA_REACH))
    primitives.square(cell, "via", pad.x, y, primitives.VIA)


def link(cell, x, low, high):
    """met1 joining the tracks at low and high."""
    wire(cell, x, low - VIA_REACH, high + VIA_REACH)
    for y in (low, high):
        primitives.square(cell, "via", x, y, primitives.VIA)


def strap(cell, x, crossings):
    """met3 at x over the tracks at crossings, with a via2 on each."""
    primitives.rect(cell, "met3", x - STRAP // 2, min(crossings) - VIA2_REACH,
                    x + STRAP // 2, max(crossings) + VIA2_REACH)
    for y in crossings:
        primitives.square(cell, "via2", x, y, primitives.VIA2)


def drains_and_sources(cell, mos, tail, ys, nets, straps=None):
    """One channel of tracks between an input row and a tail row, ys and nets from the input row outward.

    The sources of both rows share the outermost track, one pair's on each side of the centre, so
    a common source is wired over half the row only and never runs beside the other. The output
    tracks run the width of the row, or with straps ({net: x}) from their own strips to their strap only."""
    tracks = dict(zip(nets, ys))
    strips = real(mos.strips, mos)
    tails = [pad for pad in real(tail.strips, tail) if pad.net != "VSS"]
    for pad in strips:
        if pad.net not in SOURCES:
            stub(cell, pad, tracks[pad.net])
    shared_stubs(cell, [pad for pad in strips + tails if pad.net in SOURCES], tracks["s"])

    xs = [pad.x for pad in strips]
    left, right = min(xs) - VIA_REACH, max(xs) + VIA_REACH
    for net in ("OUTP", "OUTN"):
        if straps is not None:
            ends = [pad.x for pad in strips if pad.net == net]
            left = min(min(ends) - VIA_REACH, straps[net] - VIA2_REACH)
            right = max(max(ends) + VIA_REACH, straps[net] + VIA2_REACH)
        track(cell, tracks[net], left, right)

    segments = {}
    for net in SOURCES:
        xs = [pad.x for pad in strips + tails if pad.net == net]
        if not xs:
            raise ValueError(f"a channel holds no {net} strip")
        segment = db.Box(min(xs) - VIA_REACH, 0, max(xs) + VIA_REACH, 1)
        if any(segment.overlaps(other.enlarged(SEGMENT_SPACE, 0)) for other in segments.values()):
            raise ValueError("the s1 and s2 sources of a channel do not sit either side of its centre")
        segments[net] = segment
        track(cell, tracks["s"], segment.left, segment.right)
    return tracks, segments


def shared_stubs(cell, pads, y):
    """Stubs from both rows to one track. Pads of one net closer than a via pitch share a via and a
    met1 bridge, because their vias would merge."""
    pitch = primitives.VIA + primitives.VIA_SPACE
    groups = []
    for pad in sorted(pads, key=lambda pad: pad.x):
        if groups and groups[-1][-1].net == pad.net and pad.x - groups[-1][-1].x < pitch:
            groups[-1].append(pad)
        else:
            groups.append([pad])
    for group in groups:
        for pad in group:
            wire(cell, pad.x, min(pad.metal.bottom, y - VIA_REACH), max(pad.metal.top, y + VIA_REACH))
        half = primitives.STRIP_METAL // 2
        primitives.rect(cell, "met1", group[0].x - half, y - VIA_REACH, group[-1].x + half, y + VIA_REACH)
        primitives.square(cell, "via", group[0].x, y, primitives.VIA)


def source_link(cell, x_from, y_from, x_to, y_to, y_jog):
    """met3 down from a source track at x_from, a met4 jog at y_jog, met3 on to the other channel's track."""
    for x, y in ((x_from, y_from), (x_to, y_to)):
        primitives.square(cell, "via2", x, y, primitives.VIA2)
        low, high = sorted((y, y_jog))
        primitives.rect(cell, "met3", x - STRAP // 2, low - VIA2_REACH, x + STRAP // 2, high + VIA2_REACH)
        primitives.via_stack(cell, db.Point(x, y_jog), "met3", "met4")
    low, high = sorted((x_from, x_to))
    primitives.rect(cell, "met4", low - STRAP // 2, y_jog - STRAP // 2, high + STRAP // 2, y_jog + STRAP // 2)


def tie_dummies(cell, mos, ring):
    """li1 from the dummies' strips and gate to the guard ring's li1."""
    overlap = (ring.outer.right - ring.inner.right) // 2
    for (strips, gates), side in zip(ends(mos), ("left", "right")):
        band = gates[0].li
        for pad in strips:
            primitives.draw(cell, "li1", pad.li + db.Box(pad.li.left, band.bottom, pad.li.right, band.top))
        reach = [pad.li for pad in strips] + [band]
        if side == "left":
            left, right = ring.inner.left - overlap, max(box.right for box in reach)
        else:
            left, right = min(box.left for box in reach), ring.inner.right + overlap
        primitives.rect(cell, "li1", left, band.bottom, right, band.top)


# CELL

def build(sizing, layout=None):
    """Draw gm_unit into layout and return its cell; with no layout, return a new layout that holds it alone."""
    alone = layout is None
    if alone:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell("gm_unit")

    # Each input row holds half of every device, and row two is row one turned by 180 degrees
    small = sizing["small_fingers"]
    big = sizing["ratio"] * small
    first = ((small + 1) // 2, (big + 1) // 2)
    second = (small - first[0], big - first[1])
    upper = input_row(layout, "gm_unit_input_a", sizing, *first)
    lower = upper if second == first else input_row(layout, "gm_unit_input_b", sizing, *second)
    tail_upper = tail_row(layout, "gm_unit_tail_a", sizing, "xt1")
    tail_lower = tail_row(layout, "gm_unit_tail_b", sizing, "xt2")

    # PLACEMENT, TOP DOWN FROM INPUT ROW ONE
    one = place(top, upper, db.Trans.R0, lambda mos: mos.extent.bottom, 0)
    upper_tracks = [one.extent.top + MARGIN + index * TRACK_PITCH for index in range(3)]
    tail_one = place(top, tail_upper, db.Trans.M0, lambda mos: mos.extent.bottom, upper_tracks[-1] + MARGIN)
    # INP, INN, INN, INP from the top, the two inputs kept apart because their coupling loads the driving node whole
    first = min(pad.metal.bottom for pad in one.gates) - MARGIN
    gate_tracks = [first, first - INPUT_GAP, first - INPUT_GAP - TRACK_PITCH, first - 2 * INPUT_GAP - TRACK_PITCH]
    two = place(top, lower, db.Trans.R180, lambda mos: max(pad.metal.top for pad in mos.gates),
                gate_tracks[-1] - MARGIN)
    lower_tracks = [two.extent.bottom - MARGIN - index * TRACK_PITCH for index in range(3)]
    tail_two = place(top, tail_lower, db.Trans.R0, lambda mos: mos.extent.top, lower_tracks[-1] - MARGIN)

    # DRAINS AND SOURCES
    # The outputs swap tracks between the two channels to see the same wiring. Row two is row
    # one turned, so each common source sits on the left in one channel and on the right in
    # the other, and its link crosses the cell once.
    above, upper_segments = drains_and_sources(top, one, tail_one, upper_tracks, ["OUTP", "OUTN", "s"])
    below, lower_segments = drains_and_sources(top, two, tail_two, lower_tracks, ["OUTN", "OUTP", "s"])
    for net in ("OUTP", "OUTN"):
        strap(top, STRAPS[net], [above[net], below[net]])
    for net, y_jog in (("s1", gate_tracks[0]), ("s2", gate_tracks[-1])):
        x_from = LINKS[net] if upper_segments[net].center().x > 0 else -LINKS[net]
        for segments, x in ((upper_segments, x_from), (lower_segments, -x_from)):
            if not segments[net].left + VIA2_REACH <= x <= segments[net].right - VIA2_REACH:
                raise ValueError(f"the {net} link at x = {x} nm misses its track")
        source_link(top, x_from, above["s"], -x_from, below["s"], y_jog)

    # PHASE CAPACITORS
    # Each common source sees a MIM to the gate of its pair's big device, which turns the lead of
    # the sources' own capacitance into a small lag. Each sits centred on its input's track.
    side = primitives.nm(sizing["phase_mim_um"])
    # The INP capacitor rises from its track over row one, and the INN one sits between the INN tracks,
    # so that neither plate lies over the other input's track.
    placements = (("s1", gate_tracks[0], gate_tracks[0] - PLATE_BELOW_TRACK, gate_tracks[0], -1),
                  ("s2", gate_tracks[1], (gate_tracks[1] + gate_tracks[2] - side) // 2, gate_tracks[-1], 1))
    for net, gate_y, bottom, jog_y, sense in placements:
        mim = primitives.mim_cap(layout, f"gm_unit_phase_{net}", sizing["phase_mim_um"], sizing["phase_mim_um"])
        turn = db.Trans.R0 if sense < 0 else db.Trans.M90
        edge = -PHASE_MIM_X - side if sense < 0 else PHASE_MIM_X + side
        trans = db.Trans(edge, bottom) * db.Trans(turn)
        top.insert(db.CellInstArray(mim.cell.cell_index(), trans))
        landing, plate = mim.landing.transformed(trans), mim.top.transformed(trans)
        if not landing.bottom + primitives.VIA2 // 2 <= gate_y <= landing.top - primitives.VIA2 // 2:
            raise ValueError(f"the {net} phase capacitor's landing misses its input track")
        primitives.square(top, "via2", landing.center().x, gate_y, primitives.VIA2)
        # The jog runs under the plate's full width, so that it leaves no met4 notch beside the pad
        primitives.rect(top, "met4", min(plate.left, sense * LINKS[net]), jog_y - STRAP // 2,
                        max(plate.right, sense * LINKS[net]), jog_y + STRAP // 2)
        primitives.rect(top, "met4", plate.left, min(plate.bottom, jog_y - STRAP // 2),
                        plate.right, max(plate.top, jog_y + STRAP // 2))

    # INPUT GATES
    # The INP tracks lie beside the rows and the INN tracks between them
    gate_nets = {("one", "INP"): 0, ("one", "INN"): 1, ("two", "INN"): 2, ("two", "INP"): 3}
    gates = {"one": real(one.gates, one), "two": real(two.gates, two)}
    for name, pads in gates.items():
        for pad in pads:
            stub(top, pad, gate_tracks[gate_nets[(name, pad.net)]])
    xs = [pad.x for pads in gates.values() for pad in pads]
    inp_x, inn_x = min(xs) - LINK, max(xs) + LINK
    for y in gate_tracks:
        track(top, y, inp_x - VIA2_REACH, inn_x + VIA2_REACH)
    link(top, inp_x, gate_tracks[3], gate_tracks[0])
    link(top, inn_x, gate_tracks[2], gate_tracks[1])

    # TAIL GATES
    bias = []
    for tail in (tail_one, tail_two):
        pads = real(tail.gates, tail)
        y = pads[0].y
        for pad in pads:
            primitives.square(top, "via", pad.x, y, primitives.VIA)
        xs = [pad.x for pad in pads] + [STRAPS["VBN"]]
        track(top, y, min(xs) - VIA2_REACH, max(xs) + VIA2_REACH)
        bias.append(y)
    strap(top, STRAPS["VBN"], bias)

    # GUARD RING AND VSS
    middle = (gate_tracks[0] + gate_tracks[-1]) // 2
    inner = top.bbox().enlarged(CLEARANCE, CLEARANCE)
    ring = primitives.guard_ring(layout, "gm_unit_ring", inner, "p")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    width = ring.outer.right - ring.inner.right
    for tail in (tail_one, tail_two):
        for pad in real(tail.strips, tail):
            if pad.net != "VSS":
                continue
            edge = ring.inner.top + width // 2 if pad.y > middle else ring.inner.bottom - width // 2
            wire(top, pad.x, min(pad.metal.bottom, edge), max(pad.metal.top, edge))
    for mos in (one, two, tail_one, tail_two):
        tie_dummies(top, mos, ring)

    # PORT LABELS
    primitives.label(top, "met2", "INP", db.Point(inp_x, gate_tracks[0]))
    primitives.label(top, "met2", "INN", db.Point(inn_x, gate_tracks[1]))
    for net in ("OUTP", "OUTN", "VBN"):
        primitives.label(top, "met3", net, db.Point(STRAPS[net], middle))
    primitives.label(top, "met1", "VSS", db.Point(ring.outer.left + width // 2, ring.outer.center().y))

    top.transform(db.Trans(-ring.outer.left, -ring.outer.bottom))
    return layout if alone else top


def draw(sizing_path):
    return build(read_sizing(sizing_path))


def main(argv=None):
    return primitives.command("gm_unit", draw, argv)


if __name__ == "__main__":
    sys.exit(main())

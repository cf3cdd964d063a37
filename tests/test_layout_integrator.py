import klayout.db as db

from layout import gm_unit, integrator, primitives

from layout_checks import SIZING, port_labels, sizing_with


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(primitives.layer(cell.layout(), name)))


def texts(cell):
    layout = cell.layout()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.add((info.layer, info.datatype, text.string, text.x, text.y))
            iterator.next()
    return found


def test_committed_sizing_gives_one_label_per_port(tmp_path):
    out = tmp_path / "integrator.gds"
    assert integrator.main(["--sizing", str(SIZING), "--out", str(out)]) == 0

    layout, found = port_labels(out)
    top = layout.top_cell()
    assert top.name == "integrator"
    names = [cell.name for cell in layout.each_cell()]
    assert len(set(names)) == len(names) and not any("$" in name for name in names)
    assert {port: len(points) for port, points in found.items()} == {port: 1 for port in integrator.PORTS}


def test_mim_width_sets_capm_area(tmp_path):
    wider = sizing_with(tmp_path, r"^mim_w_um = .*$", "mim_w_um = 6.0")
    layouts = [integrator.build(integrator.read_sizing(path)) for path in (SIZING, wider)]
    areas = [region(layout.top_cell(), "capm").area() for layout in layouts]
    sizing = integrator.read_sizing(SIZING)
    width, length = (round(sizing[key] * 1000) for key in ("mim_w_um", "mim_l_um"))
    assert areas[1] - areas[0] == 2 * (6000 - width) * length


def test_units_sets_the_stack(tmp_path):
    two = sizing_with(tmp_path, r"^units = \d+", "units = 2")
    for path, count in ((SIZING, 3), (two, 2)):
        layout = integrator.build(integrator.read_sizing(path))
        unit = layout.cell("gm_unit").cell_index()
        assert [instance.cell_index for instance in layout.top_cell().each_inst()].count(unit) == count


def test_gm_unit_drawn_into_a_layout_is_unchanged():
    sizing = gm_unit.read_sizing(SIZING)
    alone = gm_unit.build(sizing)
    shared = db.Layout()
    shared.dbu = 0.001
    cell = gm_unit.build(sizing, shared)
    assert cell.name == "gm_unit" and isinstance(alone, db.Layout)
    original = alone.top_cell()
    for name in primitives.LAYERS:
        assert (region(original, name) ^ region(cell, name)).is_empty(), name
    assert texts(original) == texts(cell) and len(texts(cell)) == len(gm_unit.PORTS)
    assert sorted(part.name for part in alone.each_cell()) == sorted(part.name for part in shared.each_cell())



def test_loss_trim_stands_on_the_stack_between_mirrored_outputs():
    layout = integrator.build(integrator.read_sizing(SIZING))
    top = layout.top_cell()
    trim = layout.cell("loss_trim")
    instances = [instance for instance in top.each_inst() if instance.cell_index == trim.cell_index()]
    assert len(instances) == 1
    box = instances[0].bbox()

    # Its ring and the units' rings are one tap
    ring = region(top, "tap").merged().interacting(db.Region(box))
    assert ring.count() == 1 and ring.bbox().bottom < box.bottom

    # The node's wires in the top cell mirror each other and run over the loss_trim's straps
    metal = db.Region(top.shapes(primitives.layer(layout, "met3"))).merged()
    places = {text.string: db.Point(text.x, text.y) for text in
              (shape.text for shape in top.shapes(layout.layer(70, primitives.LABEL_PURPOSE)).each(db.Shapes.STexts))}
    inner = {text.string: instances[0].trans * db.Point(text.x, text.y) for text in
             (shape.text for shape in trim.shapes(layout.layer(70, primitives.LABEL_PURPOSE)).each(db.Shapes.STexts))}
    wires = {}
    for net in ("OUTP", "OUTN", "VBN"):
        wires[net] = metal.interacting(db.Region(db.Box(places[net], places[net]).enlarged(1, 1)))
        assert wires[net].count() == 1
        assert wires[net].interacting(db.Region(db.Box(inner[net], inner[net]).enlarged(1, 1))).count() == 1, net
    mirror = db.Trans(places["OUTP"].x + places["OUTN"].x, 0) * db.Trans(db.Trans.M90)
    assert (wires["OUTP"].transformed(mirror) ^ wires["OUTN"]).is_empty()

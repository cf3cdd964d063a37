import klayout.db as db
import pytest

from layout import loss_trim, primitives
from nanoquad.render import SizingError

from layout_checks import SIZING, port_labels, sizing_with

TAIL_FINGERS = r"^(\[loss_trim\][^\[]*?)^tail_fingers = \d+"


def drawn_gates(path):
    """Gate counts by length, leaving out the diffusion at either end of each row, where the dummies sit."""
    sizing = loss_trim.read_sizing(path)
    layout = loss_trim.build(sizing)
    top = layout.top_cell()
    diffusion = db.Region(top.begin_shapes_rec(primitives.layer(layout, "diff"))).merged()
    gates = db.Region(top.begin_shapes_rec(primitives.layer(layout, "poly"))) & diffusion
    rows = {}
    for piece in diffusion.each():
        rows.setdefault(piece.bbox().center().y, []).append(piece)
    inner = db.Region()
    for pieces in rows.values():
        for piece in sorted(pieces, key=lambda piece: piece.bbox().left)[1:-1]:
            inner.insert(piece)
    counts = {}
    for gate in gates.inside(inner).each():
        width = gate.bbox().width()
        counts[width] = counts.get(width, 0) + 1
    return sizing, counts


def test_committed_sizing_gives_labelled_ports(tmp_path):
    out = tmp_path / "loss_trim.gds"
    assert loss_trim.main(["--sizing", str(SIZING), "--out", str(out)]) == 0

    layout, found = port_labels(out)
    top = layout.top_cell()
    assert top.name == "loss_trim"
    assert all(cell.name.startswith("loss_trim") for cell in layout.each_cell())
    assert {port: len(points) for port, points in found.items()} == {port: 1 for port in loss_trim.PORTS}


@pytest.mark.parametrize("fingers", [None, 2, 6])
def test_drawn_gates_follow_the_sizing(tmp_path, fingers):
    path = SIZING if fingers is None else sizing_with(tmp_path, TAIL_FINGERS, rf"\g<1>tail_fingers = {fingers}")
    sizing, counts = drawn_gates(path)
    if fingers is not None:
        assert sizing["tail_fingers"] == fingers
    inputs = round(sizing["input_l_um"] * 1000)
    tails = round(sizing["tail_l_um"] * 1000)
    assert counts == {inputs: 2 * (sizing["ratio"] + 1) * sizing["small_fingers"], tails: 2 * sizing["tail_fingers"]}


def test_missing_table_fails(tmp_path, capsys):
    path = sizing_with(tmp_path, r"^\[loss_trim\]\n(?:[^\[\n].*\n|\n)*", "")
    with pytest.raises(SizingError, match=r"missing table \[loss_trim\]"):
        loss_trim.read_sizing(path)
    assert loss_trim.main(["--sizing", str(path), "--out", str(tmp_path / "loss_trim.gds")]) == 1
    assert "missing table [loss_trim]" in capsys.readouterr().err


def test_undrawn_ratio_is_refused(tmp_path):
    path = sizing_with(tmp_path, r"^(\[loss_trim\][^\[]*?)^small_fingers = \d+", r"\g<1>small_fingers = 2")
    with pytest.raises(SizingError, match=r"\[loss_trim\] ratio 8 with 2 small fingers has no layout"):
        loss_trim.read_sizing(path)

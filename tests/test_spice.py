import numpy as np
import pytest

from nanoquad import spice

DIVIDER = """* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
echo "half = $&v(b)"
.endc
.end
"""


def test_run_and_read_a_value(tmp_path):
    text = spice.run(DIVIDER, tmp_path, "divider")
    assert spice.values(text, ["half"], "divider")["half"] == pytest.approx(0.6)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_ngspice_error_names_the_deck(tmp_path):
    deck = DIVIDER.replace("r2 b 0 1k", "x2 b 0 no_such_model")
    with pytest.raises(spice.SpiceError, match=r"broken\.sp"):
        spice.run(deck, tmp_path, "broken")


def test_missing_and_garbled_values_fail():
    with pytest.raises(spice.SpiceError, match="deck_a: printed no value for gain"):
        spice.values("other = 1\n", ["gain"], "deck_a")
    with pytest.raises(spice.SpiceError, match="deck_b: cannot read"):
        spice.values("gain = 1.2.3\n", ["gain"], "deck_b")


def test_table_refuses_garbled_lines(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0.0 1.0\n 0.1 oops\n")
    with pytest.raises(spice.SpiceError, match=r"data\.txt:2"):
        spice.table(path, 2)
    path.write_text(" 0.0 1.0 2.0\n")
    with pytest.raises(spice.SpiceError, match="expected 2"):
        spice.table(path, 2)
    path.write_text(" 0.0 nan\n")
    with pytest.raises(spice.SpiceError, match="finite"):
        spice.table(path, 2)
    with pytest.raises(spice.SpiceError, match="wrote no data"):
        spice.table(tmp_path / "absent.txt", 2)
    path.write_text("\n")
    with pytest.raises(spice.SpiceError, match="wrote no data"):
        spice.table(path, 2)


def test_model_library_refuses_an_unknown_kit_or_corner():
    with pytest.raises(spice.SpiceError, match="unknown kit 'nokit'"):
        spice.model_library("nokit", "tt")
    with pytest.raises(spice.SpiceError, match="unknown process corner"):
        spice.model_library("sky130", "typical")
    assert spice.model_library("sky130", "ss").endswith("sky130.lib.spice ss")


def test_rawfile_written_by_ngspice_reads_back(tmp_path):
    deck = DIVIDER.replace("op\nprint v(b)\necho \"half = $&v(b)\"", "dc v1 0 1.2 0.4\nwrite divider.raw v(b)")
    spice.run(deck, tmp_path, "divider_dc")
    names, data = spice.read_raw(tmp_path / "divider.raw")
    assert names[-1] == "b"
    assert data[:, -1] == pytest.approx([0.0, 0.2, 0.4, 0.6])


@pytest.mark.parametrize("content, reason", [
    (b"Title: x\nNo. Points: 3\n", "not a binary rawfile"),
    (b"Title: x\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n", "gives no vector or point count"),
    (b"Title: x\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n"
     + b"\0" * 16, "complex data"),
    (b"Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16,
     "names 1 vectors, not 2"),
    (b"", "not a binary rawfile"),
    (b"Title: x\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n" + b"\0" * 12,
     "the binary part ends inside a number"),
])
def test_garbled_rawfiles_fail(tmp_path, content, reason):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    with pytest.raises(spice.SpiceError, match=f"bad.raw: .*{reason}"):
        spice.read_raw(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="absent.raw: the simulation wrote no rawfile"):
        spice.read_raw(tmp_path / "absent.raw")


# DECK CACHE

WRITER = DIVIDER.replace('echo "half = $&v(b)"', 'echo "half = $&v(b)"\nwrdata half.txt v(b)')


def counted(monkeypatch):
    calls = []
    original = spice.subprocess.run

    def counting(*arguments, **options):
        calls.append(arguments[0])
        return original(*arguments, **options)

    monkeypatch.setattr(spice.subprocess, "run", counting)
    return calls


def test_a_deck_run_again_in_the_cache_is_read_back_with_its_files(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    with spice.cached() as cache:
        first = spice.run(WRITER, tmp_path / "first", "divider")
        second = spice.run(WRITER, tmp_path / "second", "divider")
    assert len(calls) == 1 and cache.hits == 1
    assert second == first
    assert (tmp_path / "second/half.txt").read_text() == (tmp_path / "first/half.txt").read_text()


def test_one_character_changed_gives_a_fresh_run(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    with spice.cached() as cache:
        first = spice.run(WRITER, tmp_path / "first", "divider")
        second = spice.run(WRITER.replace("r2 b 0 1k", "r2 b 0 3k"), tmp_path / "second", "divider")
    assert len(calls) == 2 and cache.hits == 0
    assert spice.values(first, ["half"])["half"] == pytest.approx(0.6)
    assert spice.values(second, ["half"])["half"] == pytest.approx(0.9)


def test_a_changed_include_gives_a_fresh_run(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    deck = DIVIDER.replace("r2 b 0 1k\n", ".include lower.spice\n")
    with spice.cached():
        for folder, lower in (("first", "1k"), ("second", "3k")):
            (tmp_path / folder).mkdir()
            (tmp_path / folder / "lower.spice").write_text(f"r2 b 0 {lower}\n")
            text = spice.run(deck, tmp_path / folder, "divider")
    assert len(calls) == 2
    assert spice.values(text, ["half"])["half"] == pytest.approx(0.9)


def test_without_a_cache_every_run_simulates(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    spice.run(DIVIDER, tmp_path / "first", "divider")
    spice.run(DIVIDER, tmp_path / "second", "divider")
    assert len(calls) == 2


def test_a_failed_deck_is_not_kept(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    deck = DIVIDER.replace("r2 b 0 1k", "x2 b 0 no_such_model")
    with spice.cached():
        for folder in ("first", "second"):
            with pytest.raises(spice.SpiceError, match="broken"):
                spice.run(deck, tmp_path / folder, "broken")
    assert len(calls) == 2


def test_the_same_deck_and_include_in_another_folder_is_read_back(tmp_path, monkeypatch):
    calls = counted(monkeypatch)
    deck = DIVIDER.replace("r2 b 0 1k\n", ".include lower.spice\n")
    with spice.cached() as cache:
        for folder in ("first", "second"):
            (tmp_path / folder).mkdir()
            (tmp_path / folder / "lower.spice").write_text("r2 b 0 1k\n")
            spice.run(deck, tmp_path / folder, "divider")
    assert len(calls) == 1 and cache.hits == 1


BATCH = """* divider in batch
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.save v(b)
.dc v1 0 1.2 0.4
.end
"""


def test_a_batch_run_writes_its_rawfile_as_it_runs(tmp_path):
    spice.run(BATCH, tmp_path, "divider", rawfile="divider.raw")
    names, data = spice.read_raw(tmp_path / "divider.raw")
    assert data[:, names.index("b")] == pytest.approx([0.0, 0.2, 0.4, 0.6])


def test_a_rawfile_from_an_earlier_run_is_removed_first(tmp_path):
    (tmp_path / "divider.raw").write_bytes(b"left by an earlier run")
    spice.run(BATCH.replace(".dc v1 0 1.2 0.4\n", ""), tmp_path, "divider", rawfile="divider.raw")
    with pytest.raises(spice.SpiceError, match="divider.raw: the simulation wrote no rawfile"):
        spice.read_raw(tmp_path / "divider.raw")


def test_the_allocator_changes_no_number(tmp_path):
    allocator = spice.fast_allocator()
    assert allocator, "jemalloc is not on this machine"
    spice.run(BATCH, tmp_path / "plain", "divider", rawfile="divider.raw")
    spice.run(BATCH, tmp_path / "preloaded", "divider", rawfile="divider.raw", allocator=allocator)
    plain = spice.read_raw(tmp_path / "plain/divider.raw")[1]
    preloaded = spice.read_raw(tmp_path / "preloaded/divider.raw")[1]
    assert np.array_equal(plain, preloaded)


def test_an_allocator_that_cannot_be_loaded_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"divider\.sp: ngspice failed"):
        spice.run(BATCH, tmp_path, "divider", rawfile="divider.raw", allocator=str(tmp_path / "libnokit.so"))

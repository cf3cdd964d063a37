import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.integrate import quad

from nanoquad import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def post(script, folder, environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if environment is None else environment
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if line.startswith("*"):
            continue
        match = FIGURE.match(line)
        assert match, f"unexpected line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


# GM_UNIT DC POST

VT = 0.025852
TAIL = 20e-6
OFFSET = 28.401e-3  # VT ln 3, as in the deck


def doublet(voltage):
    return TAIL / 2 * (math.tanh((voltage + OFFSET) / (2 * VT)) + math.tanh((voltage - OFFSET) / (2 * VT)))


def harmonic(amplitude, order):
    value, _ = quad(lambda theta: doublet(amplitude * math.sin(theta)) * math.sin(order * theta),
                    0, 2 * math.pi, limit=400)
    return value / math.pi


@pytest.fixture(scope="module")
def dc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gm_dc")
    spice.run((CASES / "gm_unit_dc_doublet.sp").read_text(), folder, "gm_unit_dc_doublet")
    return folder


def test_dc_post_figures(dc_run):
    done = post("gm_unit_dc_post.py", dc_run)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"gm_us", "gm_ratio", "hd3_pct"}

    ratio = math.exp(OFFSET / VT)
    gm = TAIL / (2 * VT) * 4 * ratio / (1 + ratio) ** 2
    first, third = harmonic(0.16, 1), harmonic(0.16, 3)
    assert found["gm_us"] == pytest.approx(gm * 1e6, rel=0.01)
    assert found["gm_ratio"] == pytest.approx(first / 0.16 / gm, rel=0.01)
    assert found["hd3_pct"] == pytest.approx(abs(third / first) * 100, rel=0.01)


def test_dc_post_missing_file(tmp_path):
    done = post("gm_unit_dc_post.py", tmp_path)
    assert done.returncode != 0
    assert "gm_unit_dc.txt" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("damage", ["empty", "garbled", "short sweep", "three columns"])
def test_dc_post_unreadable_file(dc_run, tmp_path, damage):
    lines = (dc_run / "gm_unit_dc.txt").read_text().splitlines()
    text = {"empty": "",
            "garbled": "\n".join(lines[:200] + ["-5.0e-02  1.0e-05 nan?"] + lines[201:]),
            "short sweep": "\n".join(lines[100:400]),
            "three columns": "\n".join(line + " 0.0" for line in lines)}[damage]
    (tmp_path / "gm_unit_dc.txt").write_text(text)
    done = post("gm_unit_dc_post.py", tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("gm_unit_dc_post: ")
    assert done.stdout == ""


def test_dc_post_without_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = post("gm_unit_dc_post.py", None, environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# GM_UNIT OP POST

def op_folder(tmp_path, *names):
    for name in names:
        shutil.copy(CASES / "gm_unit_op" / name, tmp_path / name)
    return tmp_path


def test_op_post_figures(tmp_path):
    folder = op_folder(tmp_path, "op_40mhz_low.txt", "op_40mhz_high.txt", "op_max_low.txt", "op_max_high.txt")
    done = post("headroom_post.py", folder)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"headroom_40mhz_mv": pytest.approx(48.5, abs=1e-6),
                                    "headroom_max_mv": pytest.approx(52.3, abs=1e-6)}
    comments = [line for line in done.stdout.splitlines() if line.startswith("*")]
    assert comments == ["* headroom_40mhz_mv least at m.xdut.xt1_7.msky130_ in op_40mhz_high.txt",
                        "* headroom_max_mv least at m.xdut.xt2_30.msky130 in op_max_low.txt"]


def test_op_post_committed_listing(tmp_path):
    for name in ("op_40mhz_high.txt", "op_max_low.txt"):
        shutil.copy(CASES / "gm_unit_show_op.txt", tmp_path / name)
    done = post("headroom_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"headroom_40mhz_mv": pytest.approx(39.8403, abs=1e-6),
                                    "headroom_max_mv": pytest.approx(39.8403, abs=1e-6)}


@pytest.mark.parametrize("present", [("op_40mhz_low.txt", "op_40mhz_high.txt"), ("op_max_low.txt",), ()],
                         ids=["no max", "no 40mhz", "none"])
def test_op_post_missing_group(tmp_path, present):
    done = post("headroom_post.py", op_folder(tmp_path, *present))
    assert done.returncode != 0
    assert "no operating-point listing matches" in done.stderr
    assert done.stdout == ""


def test_op_post_truncated_listing(tmp_path):
    folder = op_folder(tmp_path, "op_40mhz_low.txt", "op_40mhz_high.txt", "op_max_high.txt")
    text = (CASES / "gm_unit_op" / "op_max_low.txt").read_text()
    (folder / "op_max_low.txt").write_text(text[:text.rindex("vdsat")])
    done = post("headroom_post.py", folder)
    assert done.returncode != 0
    assert "op_max_low.txt: no vdsat row" in done.stderr
    assert done.stdout == ""


def test_op_post_binary_listing(tmp_path):
    folder = op_folder(tmp_path, "op_40mhz_low.txt", "op_max_high.txt")
    (folder / "op_max_low.txt").write_bytes(bytes(range(128, 256)))
    done = post("headroom_post.py", folder)
    assert done.returncode != 0
    assert "not text" in done.stderr


# GM_UNIT AC POST

@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gm_ac")
    spice.run((CASES / "gm_unit_ac_ideal.sp").read_text(), folder, "gm_unit_ac_ideal")
    return folder


def test_ac_post_phase_against_the_hand_value(ac_run):
    done = post("gm_unit_ac_post.py", ac_run)
    assert done.returncode == 0, done.stderr
    # 50 uS behind a pole at 1/(2 pi 1k 79.577f) = 2 GHz, and j w 10 fF from each input to its output
    omega = 2 * math.pi * 40e6
    pole = 1 / (2 * math.pi * 1e3 * 79.577e-15)
    current = 50e-6 / complex(1, 40e6 / pole) + complex(0, omega * 10e-15)
    expected = math.degrees(math.atan2(current.imag, current.real))
    assert figures(done.stdout)["phase_40mhz_deg"] == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(1.735, abs=0.01)


def test_ac_post_phase_sign_follows_the_lead(ac_run, tmp_path):
    # The same response with the lead and the lag exchanged reads the opposite sign
    frequency, (current,) = measure_read(ac_run)
    (tmp_path / "gm_unit_ac.txt").write_text("\n".join(
        f"{f:.9e} {c.real:.9e} {-c.imag:.9e}" for f, c in zip(frequency, current)) + "\n")
    done = post("gm_unit_ac_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["phase_40mhz_deg"] == pytest.approx(-1.735, abs=0.01)


def measure_read(folder):
    from nanoquad import measure
    return measure.read_ac(folder / "gm_unit_ac.txt")


@pytest.mark.parametrize("lead", [44.9, 45.1, -44.9, -45.1])
def test_ac_post_phase_just_inside_and_past_its_window(tmp_path, lead):
    lines = ["1e3 1e-5 0", f"4e7 {1e-5 * math.cos(math.radians(lead)):.9e} {1e-5 * math.sin(math.radians(lead)):.9e}",
             f"1e9 {1e-5 * math.cos(math.radians(lead)):.9e} {1e-5 * math.sin(math.radians(lead)):.9e}"]
    (tmp_path / "gm_unit_ac.txt").write_text("\n".join(lines) + "\n")
    done = post("gm_unit_ac_post.py", tmp_path)
    if abs(lead) < 45:
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["phase_40mhz_deg"] == pytest.approx(lead, abs=1e-6)
    else:
        assert done.returncode != 0
        assert "past +/-45" in done.stderr
        assert done.stdout == ""


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "two columns", "no low frequency"])
def test_ac_post_unreadable_listing(ac_run, tmp_path, damage):
    lines = (ac_run / "gm_unit_ac.txt").read_text().splitlines()
    text = {"missing": None, "empty": "",
            "garbled": "\n".join(lines[:100] + ["4.0e+07 1.0e-05 j?"] + lines[101:]),
            "two columns": "\n".join(" ".join(line.split()[:2]) for line in lines),
            "no low frequency": "\n".join(lines[200:])}[damage]
    if text is not None:
        (tmp_path / "gm_unit_ac.txt").write_text(text)
    done = post("gm_unit_ac_post.py", tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("gm_unit_ac_post: ")
    assert done.stdout == ""

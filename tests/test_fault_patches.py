import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_planted_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_a_planted_patch_says_what_it_is_and_applies_exactly(tmp_path, patch):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug: "), f"{patch.name} does not open with its purpose"
    targets = re.findall(r"^--- a/(\S+)", text, re.M)
    assert targets, f"{patch.name} patches no file"
    for name in targets:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    # Neither fuzz nor an offset, so the patch still fits the present source line for line
    done = subprocess.run(["patch", "-p1", "-F0", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout

import hashlib
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from test_acceptance import simulate  # noqa: E402

CORNERS = ("tt", "ss_cold_low", "ss_hot_low")
FIGURES = ("f_int_mhz", "phase_40mhz_deg", "dc_gain_db")  # as int_ac prints them


def fingerprint():
    digest = hashlib.sha256()
    for path in [ROOT / "design/vco.sizing.toml"] + sorted((ROOT / "layout").glob("*.py")):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def main():
    found = {}
    with tempfile.TemporaryDirectory() as scratch:
        for netlist in ("schematic", "layout"):
            runs = simulate("int_ac", CORNERS, Path(scratch) / netlist, 2, netlist == "schematic")
            for corner, (values, _) in runs.items():
                found.setdefault(corner, {})[netlist] = {f"integrator_{name}": values[name] for name in FIGURES}
    record = {"generator": "tests/cases/make_acceptance_cases.py", "sizing_and_layout": fingerprint(),
              "corners": found}
    path = ROOT / "tests/cases/integrator_acceptance.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

import json
import sys
from pathlib import Path

import pytest

from nanoquad import render, spec as specs, vco

ROOT = Path(__file__).resolve().parents[1]
RECORDED = ROOT / "tests/cases/integrator_acceptance.json"
sys.path.insert(0, str(ROOT / "tests/cases"))

from make_acceptance_cases import fingerprint  # noqa: E402


@pytest.fixture(scope="module")
def recorded():
    record = json.loads(RECORDED.read_text())
    if record["sizing_and_layout"] != fingerprint():
        raise AssertionError(f"{RECORDED.name} was recorded for another sizing or layout; run `make cases`")
    return record["corners"]


@pytest.fixture(scope="module")
def predicted(recorded):
    sizer = vco.Sizer(specs.load(), ROOT / "signoff/vco.limits.toml")
    sizing = render.load(ROOT / "design/vco.sizing.toml")
    found = {}
    for corner in recorded:
        law = sizer.law(sizing, corner)
        iabc = sizing["gm_unit"]["tail_ua_40mhz"][corner] / sizer.tail_per_iabc * 1e-6
        found[corner] = {"schematic": law.frequency(iabc, extracted=False) / 1e6,
                         "layout": law.frequency(iabc, extracted=True) / 1e6}
    return found


@pytest.mark.parametrize("netlist", ["schematic", "layout"])
@pytest.mark.parametrize("corner", ["tt", "ss_cold_low", "ss_hot_low"])
def test_integration_frequency_against_the_recorded_bench(recorded, predicted, corner, netlist):
    measured = recorded[corner][netlist]["integrator_f_int_mhz"]
    assert predicted[corner][netlist] == pytest.approx(measured, rel=0.10), \
        f"integration frequency of the tool {predicted[corner][netlist]:.2f} MHz against the recorded " \
        f"{measured:.2f} MHz"

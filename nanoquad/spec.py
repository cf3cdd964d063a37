import tomllib
from importlib import resources
from pathlib import Path

from . import render, wiring

DEFAULT = "nanoquad/data/vco.spec.toml"

NUMBER = "number"
PAIR = "pair"
WINDOW = "window"
SCHEMA = {
    "oscillator": {"frequency_mhz": NUMBER, "amplitude_mvpp": PAIR, "load_ff": NUMBER, "vdd_v": NUMBER,
                   "vdd_tolerance": NUMBER, "iabc_ua": PAIR},
    "budget.headroom": {"window_min_mv": NUMBER, "margin_mv": NUMBER, "guard_mv": NUMBER,
                        "tail_vdsat_max_mv": NUMBER},
    "budget.linearity": {"hd3_max_pct": NUMBER, "gm_ratio_tolerance": NUMBER, "held_back": NUMBER},
    "budget.tuning": {"margin_pct": NUMBER},
    "budget.net_excess": {"least_pct": NUMBER, "greatest_pct": NUMBER},
    "budget.current": {"limit_ua": NUMBER, "allowance_ua": dict},
    "budget.phase": {"unit_deg": NUMBER},
    "budget.loss": {"window_pct": WINDOW},
    "budget.quadrature": {"error_deg": NUMBER},
    "gm_unit": {"device": str, "finger_w_um": NUMBER, "input_l_um": NUMBER, "small_fingers": int, "ratios": list,
                "tail_device": str, "tail_l_um": NUMBER, "tail_finger_step": int, "tail_per_iabc": NUMBER},
    "node_load": {"load_device": str, "load_w_um": NUMBER, "load_l_um": NUMBER, "load_finger_step": int,
                  "sense_device": str, "sense_w_um": NUMBER, "sense_l_um": NUMBER, "sense_fingers": int,
                  "sense_tail_fingers": int, "mirror_device": str, "mirror_w_um": NUMBER, "mirror_l_um": NUMBER,
                  "mirror_fingers": int, "sink_device": str, "sink_w_um": NUMBER, "sink_l_um": NUMBER,
                  "sink_fingers": int, "miller_w_um": NUMBER, "miller_l_um": NUMBER},
    "integrator": {"least_mim_um": NUMBER},
    "loss_trim": {"device": str, "input_lengths_um": list, "small_fingers": int, "most_tail_fingers": int},
    "wiring": {"node_ff": NUMBER, "input_ff": NUMBER, "source": str},
    "wiring.common_source_ff": dict.fromkeys(wiring.CLASSES, NUMBER),
    "wiring.common_source_junction": {"area_um2": NUMBER, "perimeter_um": NUMBER},
    "wiring.feedthrough_ff": dict.fromkeys(wiring.FEEDTHROUGH, NUMBER),
    "wiring.trim_source_ff": dict.fromkeys(wiring.TRIM_CLASSES, NUMBER),
    "wiring.trim_source_junction": {"area_um2": NUMBER, "perimeter_um": NUMBER},
}


class SpecError(ValueError):
    """A specification that is missing, unreadable or asks for something this tool cannot size."""


def load(path=None):
    """The specification at path, or the packaged VCO specification."""
    if path is None:
        text = resources.files("nanoquad").joinpath("data/vco.spec.toml").read_text()
        name = DEFAULT
    else:
        if not Path(path).is_file():
            raise SpecError(f"{path}: no such specification")
        text = Path(path).read_text()
        name = str(path)
    try:
        spec = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{name}: not valid TOML ({error})") from None
    check(spec, name)
    spec["path"] = name
    return spec


def _table(spec, dotted):
    table = spec
    for part in dotted.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    return table


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check(spec, name="specification"):
    kit = spec.get("kit")
    if kit not in render.KITS:
        raise SpecError(f"{name}: kit {kit!r} is not one this tool sizes for (known: {', '.join(render.KITS)})")
    if not isinstance(spec.get("limits"), str):
        raise SpecError(f"{name}: limits must name the limits file that holds the corners")
    for section, keys in SCHEMA.items():
        table = _table(spec, section)
        if not isinstance(table, dict):
            raise SpecError(f"{name}: missing table [{section}]")
        for key, kind in keys.items():
            if key not in table:
                raise SpecError(f"{name}: [{section}] is missing {key}")
            value = table[key]
            if kind == NUMBER:
                good = _is_number(value) and value >= 0
            elif kind in (PAIR, WINDOW):
                good = (isinstance(value, list) and len(value) == 2 and all(_is_number(v) for v in value)
                        and (kind == WINDOW or 0 < value[0]) and value[0] < value[1])
            elif kind is int:
                good = isinstance(value, int) and not isinstance(value, bool) and value >= 1
            else:
                good = isinstance(value, kind)
            if not good:
                expected = {NUMBER: "a number, not negative", PAIR: "a rising pair of positive numbers",
                            WINDOW: "a rising pair of numbers",
                            int: "a whole number of at least 1"}.get(kind, getattr(kind, "__name__", kind))
                raise SpecError(f"{name}: [{section}] {key} must be {expected}, found {value!r}")
    ratios = spec["gm_unit"]["ratios"]
    if not ratios or any(not isinstance(r, int) or isinstance(r, bool) or r < 2 for r in ratios):
        raise SpecError(f"{name}: [gm_unit] ratios must be whole numbers of at least 2, found {ratios!r}")
    if any(not _is_number(v) or v < 0 for v in spec["budget"]["current"]["allowance_ua"].values()):
        raise SpecError(f"{name}: [budget.current] allowance_ua must map each part to a current")
    unit, loads = spec["gm_unit"], spec["node_load"]
    devices = [(unit["device"], unit["finger_w_um"], unit["input_l_um"]),
               (unit["tail_device"], unit["finger_w_um"], unit["tail_l_um"])]
    lengths = spec["loss_trim"]["input_lengths_um"]
    if not lengths or not all(_is_number(length) for length in lengths):
        raise SpecError(f"{name}: [loss_trim] input_lengths_um must list the trial lengths in um, found {lengths!r}")
    devices += [(spec["loss_trim"]["device"], unit["finger_w_um"], length) for length in lengths]
    devices += [(loads[f"{part}_device"], loads[f"{part}_w_um"], loads[f"{part}_l_um"])
                for part in ("load", "sense", "mirror", "sink")]
    for device, width, length in devices:
        try:
            render.device_size(name, device, width, length)
        except render.SizingError as error:
            raise SpecError(str(error)) from None
    for key in ("miller_w_um", "miller_l_um"):
        if loads[key] < render.LEAST_MIM_UM:
            raise SpecError(f"{name}: [node_load] {key} is below the kit's least MIM side of {render.LEAST_MIM_UM} um")
    if spec["integrator"]["least_mim_um"] < render.LEAST_MIM_UM:
        raise SpecError(f"{name}: [integrator] least_mim_um is below the kit's least MIM side of "
                        f"{render.LEAST_MIM_UM} um")

import tomllib
from pathlib import Path

import jinja2

# Least drawn length and width of each device the cells may use, in um (poly.1a, poly.1b, diff.1 and the model bins)
DEVICES = {
    "nfet_01v8_lvt": {"l": 0.15, "w": 0.42},
    "pfet_01v8_lvt": {"l": 0.35, "w": 0.42},
    "nfet_03v3_nvt": {"l": 0.5, "w": 0.42},
}
KITS = ("sky130",)
CORNERS = ("tt", "ss_cold_low", "ss_hot_low", "ff_cold_high", "ff_hot_low")

GM_UNIT = {
    "device": str, "finger_w_um": float, "input_l_um": float, "ratio": int, "small_fingers": int,
    "tail_device": str, "tail_l_um": float, "tail_fingers": int, "tail_vds_v": dict,
    "density_40mhz_ua_per_um": float, "density_max_ua_per_um": float,
    "tail_ua_40mhz": dict, "tail_ua_max": dict, "phase_mim_um": float,
}
NODE_LOAD = {
    "load_device": str, "load_w_um": float, "load_l_um": float, "load_fingers": int,
    "sense_device": str, "sense_w_um": float, "sense_l_um": float, "sense_fingers": int, "sense_tail_fingers": int,
    "mirror_device": str, "mirror_w_um": float, "mirror_l_um": float, "mirror_fingers": int,
    "sink_device": str, "sink_w_um": float, "sink_l_um": float, "sink_fingers": int,
    "miller_w_um": float, "miller_l_um": float,
}
INTEGRATOR = {"units": int, "mim_w_um": float, "mim_l_um": float}
LOSS_TRIM = {
    "device": str, "finger_w_um": float, "input_l_um": float, "ratio": int, "small_fingers": int,
    "tail_device": str, "tail_l_um": float, "tail_fingers": int,
}
LEAST_MIM_UM = 1.0  # capm.1


class SizingError(ValueError):
    """A sizing file that is missing, unreadable or outside what the kit can build."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such sizing file")
    try:
        sizing = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    check(sizing, path)
    return sizing


def check(sizing, path="sizing"):
    kit = sizing.get("kit")
    if kit not in KITS:
        raise SizingError(f"{path}: kit {kit!r} is not one this tool sizes for (known: {', '.join(KITS)})")
    unit = section(sizing, "gm_unit", GM_UNIT, path)
    for key in ("ratio", "small_fingers", "tail_fingers"):
        counted(path, "gm_unit", key, unit[key])
    for key in ("tail_ua_40mhz", "tail_ua_max", "tail_vds_v"):
        missing = [corner for corner in CORNERS if corner not in unit[key]]
        if missing:
            raise SizingError(f"{path}: [gm_unit.{key}] is missing {', '.join(missing)}")
        for corner, value in unit[key].items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise SizingError(f"{path}: [gm_unit.{key}] {corner} must be a positive number")
    device_size(path, unit["device"], unit["finger_w_um"], unit["input_l_um"])
    device_size(path, unit["tail_device"], unit["finger_w_um"], unit["tail_l_um"])

    load = section(sizing, "node_load", NODE_LOAD, path)
    for part in ("load", "sense", "mirror", "sink"):
        device_size(path, load[f"{part}_device"], load[f"{part}_w_um"], load[f"{part}_l_um"])
    integrator = section(sizing, "integrator", INTEGRATOR, path)
    for key in ("load_fingers", "sense_fingers", "sense_tail_fingers", "mirror_fingers", "sink_fingers"):
        counted(path, "node_load", key, load[key])
    counted(path, "integrator", "units", integrator["units"])
    trim = section(sizing, "loss_trim", LOSS_TRIM, path)
    for key in ("ratio", "small_fingers", "tail_fingers"):
        counted(path, "loss_trim", key, trim[key])
    device_size(path, trim["device"], trim["finger_w_um"], trim["input_l_um"])
    device_size(path, trim["tail_device"], trim["finger_w_um"], trim["tail_l_um"])
    sides = [("node_load", f"miller_{side}_um") for side in ("w", "l")]
    sides += [("integrator", f"mim_{side}_um") for side in ("w", "l")] + [("gm_unit", "phase_mim_um")]
    for name, key in sides:
        value = sizing[name][key]
        if value < LEAST_MIM_UM - 1e-9:
            raise SizingError(f"{path}: [{name}] {key} {value} um is below the kit's least MIM side of "
                              f"{LEAST_MIM_UM} um")


def section(sizing, name, keys, path):
    table = sizing.get(name)
    if not isinstance(table, dict):
        raise SizingError(f"{path}: missing table [{name}]")
    for key, kind in keys.items():
        if key not in table:
            raise SizingError(f"{path}: [{name}] is missing {key}")
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise SizingError(f"{path}: [{name}] {key} must be {kind.__name__}, found {value!r}")
    return table


def counted(path, name, key, value):
    if value < 1:
        raise SizingError(f"{path}: [{name}] {key} must be at least 1, found {value}")


def device_size(path, device, width, length):
    if device not in DEVICES:
        raise SizingError(f"{path}: device {device!r} is not one of {', '.join(DEVICES)}")
    least = DEVICES[device]
    if length < least["l"] - 1e-9:
        raise SizingError(f"{path}: {device} length {length} um is below the kit's {least['l']} um")
    if width < least["w"] - 1e-9:
        raise SizingError(f"{path}: {device} width {width} um is below the kit's {least['w']} um")


def render(template, sizing, sizing_path="design/vco.sizing.toml"):
    template = Path(template)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(template.parent)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    unit = sizing["gm_unit"]
    banner = f"Generated by `nanoquad render` from {template.parent.name}/{template.name} and {Path(sizing_path).as_posix()}; do not edit."
    try:
        return environment.get_template(template.name).render(
            banner=banner, g=unit, big=unit["ratio"] * unit["small_fingers"], small=unit["small_fingers"],
            n=sizing["node_load"], i=sizing["integrator"], sizing=sizing)
    except jinja2.UndefinedError as error:
        raise SizingError(f"{template}: {error}") from None


def render_all(sizing_path="design/vco.sizing.toml", cells="cells"):
    sizing = load(sizing_path)
    written = []
    for template in sorted(Path(cells).glob("*.spice.j2")):
        target = template.with_suffix("")
        text = render(template, sizing, sizing_path)
        # An unchanged netlist keeps its time, so make does not take the sign-off run for stale
        if not target.is_file() or target.read_text() != text:
            target.write_text(text)
        written.append(target)
    if not written:
        raise SizingError(f"{cells}: no netlist templates (*.spice.j2)")
    return written

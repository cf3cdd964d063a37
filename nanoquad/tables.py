import bisect
import dataclasses
import hashlib
import json
import math
import os
import re
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from functools import lru_cache
from importlib import resources
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import spice

FORMAT = 4  # raised whenever what a table holds or how it is swept changes
FOLDER = Path("build/tables")
LIMITS = Path("signoff/vco.limits.toml")

# Figures read from the models in the sweep, and the per-finger totals kept in a table
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "csb",
         "capbd", "capbs", "cgso", "cgdo", "cgbo")
STORED = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "csb")
# The gate-bulk overlap does not change with bias, so only the first VSB finger of each length saves it
BIAS_FREE = ("cgbo",)
DERIVED = ("id_w", "gm_id", "gm_gds", "gmb_gm", "ft")
LOGARITHMIC = ("id", "gm", "gds", "gmb")
TOLERANCE = 1e-9

# ngspice takes the bin with lmin <= L < lmax, so a length on an inner edge is in the upper bin.
# The lower bin's end is swept this far below the edge, as a relative share of the edge.
BELOW_EDGE = 1e-6


class TableError(RuntimeError):
    """A device table that cannot be built, read or trusted, or a lookup it cannot answer."""


# GRID

@dataclass(frozen=True)
class Grid:
    device: str
    polarity: str
    width: float
    lengths: tuple
    vsb: tuple
    vgs: tuple
    vds: tuple
    strip: float
    pitch: float
    model: str = ""

    def __post_init__(self):
        if not self.model:
            object.__setattr__(self, "model", self.device)

    def describe(self):
        return {"device": self.device, "model": self.model, "polarity": self.polarity, "width": self.width, "lengths": self.lengths,
                "vsb": self.vsb, "vgs": self.vgs, "vds": self.vds, "strip": self.strip, "pitch": self.pitch}

    def strip_at(self, length):
        """Source/drain strip between two gates of this length at the layout's least pitch, in um."""
        return round(max(self.strip, self.pitch - length), 6)

    def junctions(self, length, width=None):
        """AD (= AS) in um2 and PD (= PS) in um of one finger, half of the strip on either side."""
        width = self.width if width is None else width
        return width * self.strip_at(length) / 2, width + self.strip_at(length)


def _steps(device, name, value):
    try:
        start, stop, step = (float(value[key]) for key in ("start", "stop", "step"))
    except (TypeError, KeyError, ValueError):
        raise TableError(f"grid of {device}: {name} needs start, stop and step") from None
    count = round((stop - start) / step) + 1
    if step <= 0 or count < 4 or abs(start + (count - 1) * step - stop) > 1e-6:
        raise TableError(f"grid of {device}: {name} from {start} to {stop} in steps of {step} is not a whole sweep")
    return tuple(round(start + index * step, 6) for index in range(count))


def _axis(device, name, values):
    if not isinstance(values, list) or len(values) < 2 or any(not isinstance(v, (int, float)) for v in values):
        raise TableError(f"grid of {device}: {name} must be a list of at least two numbers")
    values = tuple(float(v) for v in values)
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"grid of {device}: {name} must rise")
    return values


def grids(path=None):
    """The sweep grid of each device, from the packaged file unless another is given."""
    if path is None:
        text = resources.files("nanoquad").joinpath("data/tables.toml").read_text()
        path = "nanoquad/data/tables.toml"
    else:
        if not Path(path).is_file():
            raise TableError(f"{path}: no such grid file")
        text = Path(path).read_text()
    try:
        data = tomllib.loads(text)
        strip, pitch = float(data["strip_um"]), float(data["pitch_um"])
        devices = data["device"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: not a grid file ({error})") from None
    found = {}
    for device, entry in devices.items():
        try:
            polarity, width = entry["polarity"], float(entry["finger_w_um"])
            model = entry.get("model", device)
            lengths, vsb = entry["lengths_um"], entry["vsb_v"]
            vgs, vds = entry["vgs_v"], entry["vds_v"]
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: device {device} lacks {error}") from None
        if polarity not in ("n", "p"):
            raise TableError(f"{path}: device {device} has polarity {polarity!r}, not n or p")
        found[device] = Grid(device, polarity, width, _axis(device, "lengths_um", lengths),
                             _axis(device, "vsb_v", vsb), _steps(device, "vgs_v", vgs),
                             _steps(device, "vds_v", vds), strip, pitch, model)
        if len(found[device].vsb) < 4:
            raise TableError(f"grid of {device}: vsb_v needs at least four values for cubic interpolation")
    return found


def corners(limits=LIMITS):
    """The kit and each corner's process, temperature, supply and capacitor corner, as the specification gives them."""
    limits = Path(limits)
    if not limits.is_file():
        raise TableError(f"{limits}: no such limits file")
    try:
        data = tomllib.loads(limits.read_text())
        kit = data["kit"]
        found = {entry["name"]: {"process": entry["process"], "temp": float(entry["temp"]),
                                 "vdd": float(entry["vdd"]), "cap": entry.get("cap", "nominal")}
                 for entry in data["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{limits}: cannot read the kit and corners ({error})") from None
    if not found:
        raise TableError(f"{limits}: no corners")
    return kit, found


# MODEL FILES

def _library(kit):
    try:
        return spice.library_path(kit)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None


def _section(path, name):
    lines = path.read_text(errors="replace").splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".lib", name.lower()]),
                 None)
    if start is None:
        raise TableError(f"{path}: no section {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".endl")),
               len(lines))
    return lines[start + 1:end]


@lru_cache(maxsize=None)
def model_files(kit, process):
    """Every file that the kit's library section for this process reads, in the order read."""
    if process not in spice.PROCESSES:
        raise TableError(f"unknown process corner {process!r}; one of {', '.join(spice.PROCESSES)}")
    found = []

    def follow(path, section=None):
        if not path.is_file():
            raise TableError(f"the model library reads {path}, which is missing")
        lines = _section(path, section) if section else path.read_text(errors="replace").splitlines()
        if path not in found:
            found.append(path)
        for line in lines:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".include":
                follow((path.parent / words[1].strip("\"'")).resolve())
            elif len(words) >= 3 and words[0].lower() == ".lib":
                follow((path.parent / words[1].strip("\"'")).resolve(), words[2])

    follow(_library(kit).resolve(), process)
    return tuple(found)


def _statements(lines):
    """The lines with continuation lines joined and comments left out."""
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined


@lru_cache(maxsize=None)
def _expanded(path, section=None):
    """The statements of a file, or of one section of it, with every file that they read put in place."""
    if not path.is_file():
        raise TableError(f"the model library reads {path}, which is missing")
    lines = _section(path, section) if section else path.read_text(errors="replace").splitlines()
    found = []
    for statement in _statements(lines):
        words = statement.split()
        if words[0].lower() == ".include" and len(words) >= 2:
            found += _expanded((path.parent / words[1].strip("\"'")).resolve())
        elif words[0].lower() == ".lib" and len(words) >= 3:
            found += _expanded((path.parent / words[1].strip("\"'")).resolve(), words[2])
        else:
            found.append(statement)
    return tuple(found)


def _defined(statements):
    """The parameters, functions, models and subcircuits that statements define outside any subcircuit,
    and the options that they set."""
    found = {"parameter": set(), "function": set(), "model": set(), "subcircuit": set(), "option": set()}
    depth = 0
    for statement in statements:
        words = statement.lower().split()
        if words[0] == ".subckt":
            if depth == 0 and len(words) > 1:
                found["subcircuit"].add(words[1])
            depth += 1
        elif words[0] == ".ends":
            depth = max(depth - 1, 0)
        elif depth:
            continue
        elif words[0] == ".param":
            # Names are what stands before an = outside braces and quotes
            text = re.sub(r"\{[^}]*\}|'[^']*'|[=!<>]=", " ", statement[len(".param"):])
            found["parameter"] |= {name.lower() for name in re.findall(r"([A-Za-z_][\w.]*)\s*=", text)}
        elif words[0] == ".func" and len(words) > 1:
            found["function"].add(words[1].split("(")[0])
        elif words[0] == ".model" and len(words) > 1:
            found["model"].add(words[1])
        elif words[0] in (".option", ".options"):
            found["option"].add(" ".join(words[1:]))
    return found


def _reading(library, statement):
    """The statements that one statement of a library section reads, and a deck line that reads the same."""
    words = statement.split()
    if words[0].lower() == ".include" and len(words) >= 2:
        path = (library.parent / words[1].strip("\"'")).resolve()
        return _expanded(path), f".include {path}"
    if words[0].lower() == ".lib" and len(words) >= 3:
        path = (library.parent / words[1].strip("\"'")).resolve()
        return _expanded(path, words[2]), f".lib {path} {words[2]}"
    return (statement,), statement


def library_lines(library, section, subcircuits):
    """Deck lines that read a library section only as far as the statement after which these subcircuits are
    all defined, or the whole section if a later statement defines one of the same names again or sets
    another option."""
    statements = _statements(_section(library, section))
    wanted = {name.lower() for name in subcircuits}
    lines, kept = [], _defined(())
    for position, statement in enumerate(statements):
        read, line = _reading(library, statement)
        lines.append(line)
        for kind, names in _defined(read).items():
            kept[kind] |= names
        if wanted <= kept["subcircuit"]:
            break
    else:
        missing = ", ".join(sorted(wanted - kept["subcircuit"]))
        raise TableError(f"{library}: section {section} defines no subcircuit {missing}")

    later = _defined([read for statement in statements[position + 1:] for read in _reading(library, statement)[0]])
    clashes = [name for kind in ("parameter", "function", "model", "subcircuit") for name in later[kind] & kept[kind]]
    if clashes or later["option"] - kept["option"]:
        return [f".lib {library} {section}"]
    return lines


@lru_cache(maxsize=None)
def fet_library(kit, process, models):
    """The kit's library at a process corner, read only as far as these models' subcircuits.

    The bipolar, passive and legacy models after them take nearly all of the two seconds that ngspice
    needs to load the whole section, and a table deck uses none of them."""
    if process not in spice.PROCESSES:
        raise TableError(f"unknown process corner {process!r}; one of {', '.join(spice.PROCESSES)}")
    names = [f"sky130_fd_pr__{model}" for model in models]
    return "\n".join(library_lines(_library(kit).resolve(), process, names))


@lru_cache(maxsize=None)
def model_hash(kit, process):
    digest = hashlib.sha256()
    for path in model_files(kit, process):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def _defining_file(kit, process, device):
    subckt = re.compile(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s", re.I | re.M)
    for path in model_files(kit, process):
        text = path.read_text(errors="replace")
        if subckt.search(text):
            return path, text
    raise TableError(f"the {kit} models define no device {device}")


@lru_cache(maxsize=None)
def kit_bins(kit, process, device, width):
    """(lmin, lmax, model) in um of the kit's bins of the device that cover this finger width, by rising L."""
    path, text = _defining_file(kit, process, device)
    return tuple(model_bins(text, device, width, path))


def bin_edges(kit, process, device, width):
    """Every edge in L, in um, of the device's model bins at this finger width, from the least to the greatest."""
    return edges_of(kit_bins(kit, process, device, width))


@lru_cache(maxsize=None)
def length_range(kit, process, device, width):
    """Least L, and the L just past the greatest, in um, that the device's model bins cover at this finger width."""
    edges = bin_edges(kit, process, device, width)
    return edges[0], edges[-1]


def model_bins(text, device, width, source="models"):
    """(lmin, lmax, model) in um of every bin that covers this width, by rising L, from the device's model text."""
    found = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s", text, re.I | re.M)
    if not found:
        raise TableError(f"{source}: no subcircuit for {device}")
    body = text[found.end():text.lower().find(".ends", found.end())]
    instance = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.M)
    if not instance:
        raise TableError(f"{source}: cannot find the model that {device} uses")
    model = instance.group(1)
    bins = []
    for block in re.finditer(rf"^\.model\s+({re.escape(model)}\.\d+)\s+[np]mos(.*?)(?=^\.model|^\.ends|\Z)",
                             text, re.I | re.M | re.S):
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            value = re.search(rf"\b{key}\s*=\s*([-+\d.eE]+)", block.group(2))
            if not value:
                raise TableError(f"{source}: a bin of {model} has no {key}")
            limits[key] = float(value.group(1)) * 1e6
        if limits["wmin"] - TOLERANCE <= width <= limits["wmax"] + TOLERANCE:
            bins.append((round(limits["lmin"], 6), round(limits["lmax"], 6), block.group(1)))
    if not bins:
        raise TableError(f"{source}: no bin of {device} covers W = {width} um")
    bins.sort()
    for (_, reach, _), (lower, upper, _) in zip(bins, bins[1:]):
        if lower > reach + TOLERANCE:
            raise TableError(f"{source}: the bins of {device} at W = {width} um leave a gap from {reach:.4g} "
                             f"to {lower:.4g} um")
        if lower < reach - TOLERANCE:
            raise TableError(f"{source}: the bins of {device} at W = {width} um overlap from {lower:.4g} "
                             f"to {reach:.4g} um")
    return bins


def edges_of(bins):
    return tuple(lower for lower, _, _ in bins) + (bins[-1][1],)


def bin_lengths(text, device, width, source="models"):
    """Least and greatest L of the bins that cover this width, from the text that defines the device."""
    edges = edges_of(model_bins(text, device, width, source))
    return edges[0], edges[-1]


def check_lengths(kit, process, grid, lengths=None):
    """Refuse a length outside the models, or a grid that lacks an edge of the bins inside it."""
    edges = bin_edges(kit, process, grid.model, grid.width)
    for length in grid.lengths if lengths is None else lengths:
        if not edges[0] - TOLERANCE <= length < edges[-1] - TOLERANCE:
            raise TableError(f"{grid.model} at W = {grid.width:g} um has models for L from {edges[0]:g} to "
                             f"{edges[-1]:g} um only, not {length:g} um")
    if lengths is None:
        for edge in edges:
            inside = grid.lengths[0] + TOLERANCE < edge < grid.lengths[-1] - TOLERANCE
            if inside and not any(abs(edge - length) <= TOLERANCE for length in grid.lengths):
                raise TableError(f"grid of {grid.device} lacks the bin edge at {edge:g} um of {grid.model} at "
                                 f"W = {grid.width:g} um; every edge inside the grid must be a tabled length")


def swept_lengths(kit, process, grid):
    """The grid's lengths and the lower bin's end below each edge that the grid reaches above its least length."""
    edges = bin_edges(kit, process, grid.model, grid.width)
    ends = [round(edge * (1 - BELOW_EDGE), 9) for edge in edges
            if grid.lengths[0] + TOLERANCE < edge <= grid.lengths[-1] + TOLERANCE]
    return tuple(sorted(grid.lengths + tuple(ends)))


# SWEEP

def instance(index, step):
    return f"x{index}_{step}"


def sweep_deck(kit, grid, corner, process, temp):
    """One deck for one device and corner: every length and VSB of the grid as its own finger."""
    sign = 1 if grid.polarity == "n" else -1
    lines = [f"* {grid.device} table at corner {corner}", fet_library(kit, process, (grid.model,)), f".temp {temp:g}",
             "vg g 0 0", "vd d 0 0"]
    saves = ["v(g)", "v(d)"]
    for step, vsb in enumerate(grid.vsb):
        lines.append(f"vb{step} b{step} 0 {-sign * vsb:g}")
        for index, length in enumerate(grid.lengths):
            name = instance(index, step)
            area, perimeter = grid.junctions(length)
            lines.append(f"{name} d g 0 b{step} sky130_fd_pr__{grid.model} w={grid.width:g} l={length:.9g} "
                         f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
            saves += [f"@m.{name}.msky130_fd_pr__{grid.model}[{figure}]" for figure in SAVED
                      if step == 0 or figure not in BIAS_FREE]
    gate = (sign * grid.vgs[0], sign * grid.vgs[-1], sign * (grid.vgs[1] - grid.vgs[0]))
    drain = (sign * grid.vds[0], sign * grid.vds[-1], sign * (grid.vds[1] - grid.vds[0]))

    # ngspice writes the saved vectors to the rawfile point by point in batch mode, so no copy of the
    # sweep is held in memory
    lines += [".save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines.append(".dc vg {:.6g} {:.6g} {:.6g} vd {:.6g} {:.6g} {:.6g}".format(*gate, *drain))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _totals(column):
    """The per-finger totals that a node sees: intrinsic, overlap and junction parts together.

    ngspice gives id, vth and vdsat of a PMOS as magnitudes already; a native device's vth may be negative."""
    return {
        "id": np.abs(column("id")),
        "gm": column("gm"),
        "gds": column("gds"),
        "gmb": column("gmbs"),
        "vth": column("vth"),
        "vdsat": np.abs(column("vdsat")),
        "cgg": column("cgg") + column("cgso") + column("cgdo") + column("cgbo"),
        "cgs": -column("cgs") + column("cgso"),
        "cgd": -column("cgd") + column("cgdo"),
        "cdd": column("cdd") + column("cgdo") + column("capbd"),
        "csb": -column("csb") + column("capbs"),
    }


def parse_sweep(path, grid):
    """Arrays of shape (L, VSB, VDS, VGS) for every stored figure, from the sweep's rawfile."""
    names, data = spice.read_raw(path)
    shape = (len(grid.vds), len(grid.vgs))
    if data.shape[0] != shape[0] * shape[1]:
        raise TableError(f"{path}: {data.shape[0]} points where the grid has {shape[0] * shape[1]}")
    position = {name.lower(): index for index, name in enumerate(names)}
    sign = 1 if grid.polarity == "n" else -1
    for node, axis, repeat in (("g", grid.vgs, "tile"), ("d", grid.vds, "repeat")):
        if node not in position:
            raise TableError(f"{path}: no vector v({node})")
        expected = np.tile(axis, shape[0]) if repeat == "tile" else np.repeat(axis, shape[1])
        if not np.allclose(sign * data[:, position[node]], expected, atol=1e-6):
            raise TableError(f"{path}: v({node}) does not follow the grid")

    # COLUMNS
    columns = np.empty((len(grid.lengths), len(grid.vsb), len(SAVED)), dtype=np.intp)
    for index in range(len(grid.lengths)):
        for step in range(len(grid.vsb)):
            for number, figure in enumerate(SAVED):
                prefix = f"@m.{instance(index, 0 if figure in BIAS_FREE else step)}.msky130_fd_pr__{grid.model}"
                key = f"{prefix}[{figure}]".lower()
                if key not in position:
                    raise TableError(f"{path}: no vector {prefix}[{figure}]")
                columns[index, step, number] = position[key]
        for figure in BIAS_FREE:
            values = data[:, columns[index, 0, SAVED.index(figure)]]
            if np.any(values != values[0]):
                raise TableError(f"{path}: {figure} at L = {grid.lengths[index]:.9g} um changes with bias, so one "
                                 f"finger cannot stand for every VSB")
    gathered = {}

    def column(figure):
        # One gather of a figure's columns reads each point's row once; then (L, VSB, VDS, VGS)
        if figure not in gathered:
            picked = data[:, columns[:, :, SAVED.index(figure)].ravel()].reshape(shape + columns.shape[:2])
            gathered[figure] = np.ascontiguousarray(picked.transpose(2, 3, 0, 1))
        return gathered[figure]

    arrays = _totals(column)
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {name} holds numbers that are not finite")
    return arrays


# CACHE

def key(kit, grid, corner, conditions):
    """What a table must have been made from: the kit's model files, the grid and the corner's conditions."""
    process, temp = conditions["process"], conditions["temp"]
    grid_text = json.dumps(grid.describe(), sort_keys=True)
    return {"format": FORMAT, "kit": kit, "device": grid.device, "corner": corner, "process": process,
            "temp": temp, "models": model_hash(kit, process),
            "edges": list(bin_edges(kit, process, grid.model, grid.width)),
            "grid": hashlib.sha256(grid_text.encode()).hexdigest()}


def path_of(folder, kit, device, corner):
    return Path(folder) / kit / f"{device}__{corner}.npz"


def read(path, expected):
    """The table at path, or a TableError that says why it cannot be used."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table")
    try:
        with np.load(path, allow_pickle=False) as stored:
            meta = json.loads(str(stored["meta"]))
            arrays = {name: np.array(stored[name], dtype=float) for name in STORED}
            axes = {name: tuple(float(v) for v in stored[f"axis_{name}"]) for name in ("lengths", "vsb", "vds", "vgs")}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: garbled table ({type(error).__name__}: {error})") from None
    if not isinstance(meta, dict):
        raise TableError(f"{path}: garbled table (no description)")
    if meta.get("kit") != expected["kit"]:
        raise TableError(f"{path}: made for kit {meta.get('kit')!r}, not {expected['kit']!r}")
    for field in ("format", "device", "corner", "process", "temp", "models", "edges", "grid"):
        if meta.get(field) != expected[field]:
            reason = {"models": "the model files changed", "grid": "the sweep grid changed",
                      "edges": "the model bins changed",
                      "format": f"written in format {meta.get('format')}, this tool reads {FORMAT}"}.get(
                field, f"{field} {meta.get(field)!r} where {expected[field]!r} is needed")
            raise TableError(f"{path}: stale table ({reason})")
    shape = tuple(len(axes[name]) for name in ("lengths", "vsb", "vds", "vgs"))
    for name, values in arrays.items():
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise TableError(f"{path}: garbled table ({name} is not a finite array of shape {shape})")
    return Table(meta, axes, arrays, path)


def write(path, meta, grid, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)),
             axis_lengths=np.array(grid.lengths), axis_vsb=np.array(grid.vsb),
             axis_vds=np.array(grid.vds), axis_vgs=np.array(grid.vgs),
             **{name: values.astype(np.float32) for name, values in arrays.items()})
    os.replace(partial, path)


def sweep(kit, grid, corner, conditions, folder=FOLDER):
    """Run one device-and-corner sweep in its own run folder and cache the table."""
    process, temp = conditions["process"], conditions["temp"]
    check_lengths(kit, process, grid)
    meta = key(kit, grid, corner, conditions)
    grid = dataclasses.replace(grid, lengths=swept_lengths(kit, process, grid))
    run_folder = Path(folder) / "runs" / f"{grid.device}__{corner}"
    deck = sweep_deck(kit, grid, corner, process, temp)
    try:
        # jemalloc makes every DC point cheaper; the rawfile is the same to the bit
        spice.run(deck, run_folder, "sweep", rawfile="sweep.raw", allocator=spice.fast_allocator())
        arrays = parse_sweep(run_folder / "sweep.raw", grid)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    path = path_of(folder, kit, grid.device, corner)
    write(path, meta, grid, arrays)
    (run_folder / "sweep.raw").unlink()
    return path


def workers_allowed(requested=None):
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    return max(1, min(cores, requested or cores))


def _print(line):
    print(line, flush=True)


def build(limits=LIMITS, devices=None, corner_names=None, folder=FOLDER, workers=None, rebuild=False,
          grid_file=None, log=_print):
    """Sweep every table that is missing, stale or garbled; a fresh one is kept. Returns the paths."""
    kit, conditions = corners(limits)
    grid = grids(grid_file)
    devices = list(grid) if devices is None else list(devices)
    corner_names = list(conditions) if corner_names is None else list(corner_names)
    for device in devices:
        if device not in grid:
            raise TableError(f"no grid for device {device!r}; the grid has {', '.join(grid)}")
    for corner in corner_names:
        if corner not in conditions:
            raise TableError(f"{limits}: no corner {corner!r}")

    jobs = []
    paths = []
    for device in devices:
        check_lengths(kit, conditions[corner_names[0]]["process"], grid[device])
        for corner in corner_names:
            path = path_of(folder, kit, device, corner)
            paths.append(path)
            if not rebuild:
                try:
                    read(path, key(kit, grid[device], corner, conditions[corner]))
                    log(f"table {device} {corner}: up to date")
                    continue
                except TableError as error:
                    if path.is_file():
                        log(f"{error}; sweeping again")
            jobs.append((device, corner))

    # The pool takes the jobs in turn as workers come free, so the one with the most DC points goes first
    def points(job):
        device, corner = job
        fingers = len(swept_lengths(kit, conditions[corner]["process"], grid[device])) * len(grid[device].vsb)
        return fingers * len(grid[device].vgs) * len(grid[device].vds)

    jobs.sort(key=points, reverse=True)
    started = time.monotonic()
    pool_size = min(workers_allowed(workers), max(1, len(jobs)))

    def one(device, corner):
        begin = time.monotonic()
        sweep(kit, grid[device], corner, conditions[corner], folder)
        return time.monotonic() - begin

    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        running = {pool.submit(one, device, corner): (device, corner) for device, corner in jobs}
        failures = []
        for done in as_completed(running):
            device, corner = running[done]
            try:
                log(f"table {device} {corner}: {done.result():.1f} s")
            except TableError as error:
                failures.append(str(error))
    if failures:
        raise TableError("; ".join(failures))
    if jobs:
        log(f"{len(jobs)} tables in {time.monotonic() - started:.1f} s with {pool_size} workers")
    return paths


def load(device, corner, limits=LIMITS, folder=FOLDER, grid_file=None):
    """The cached table of a device at a corner; anything missing or stale is refused, never swept here."""
    kit, conditions = corners(limits)
    grid = grids(grid_file)
    if device not in grid:
        raise TableError(f"no grid for device {device!r}; the grid has {', '.join(grid)}")
    if corner not in conditions:
        raise TableError(f"{limits}: no corner {corner!r}")
    path = path_of(folder, kit, device, corner)
    try:
        table = read(path, key(kit, grid[device], corner, conditions[corner]))
    except TableError as error:
        raise TableError(f"{error}; run `nanoquad tables` to sweep it") from None
    table.models = length_range(kit, conditions[corner]["process"], grid[device].model, grid[device].width)
    table.width = grid[device].width
    table.model = grid[device].model
    return table


def find(model, width, grid_file=None):
    """The name of the table that holds this model at this finger width."""
    for name, grid in grids(grid_file).items():
        if grid.model == model and abs(grid.width - width) < TOLERANCE:
            return name
    raise TableError(f"no table holds {model} at a {width:g} um finger; add one to the grid file")


# LOOKUP

class Table:
    """One device at one corner, per finger, with cubic interpolation in VSB, VDS and VGS at each length
    and interpolation in log L between two tabled lengths of one model bin."""

    def __init__(self, meta, axes, arrays, path):
        self.meta = meta
        self.device = meta["device"]
        self.corner = meta["corner"]
        self.path = path
        self.lengths = np.array(axes["lengths"])
        self.edges = tuple(meta["edges"]) if meta.get("edges") else None
        self.axes = {"vsb": np.array(axes["vsb"]), "vds": np.array(axes["vds"]), "vgs": np.array(axes["vgs"])}
        self.arrays = arrays
        self.models = None
        self.width = None
        self.model = meta["device"]
        self._slices = {}
        self._neighbours = {}

    def __repr__(self):
        return f"Table({self.device}, {self.corner})"

    def _slice(self, quantity, index):
        if (quantity, index) not in self._slices:
            values = self.arrays[quantity][index]
            if quantity in LOGARITHMIC:
                values, scale = np.log(np.maximum(np.abs(values), 1e-30)), 1.0
            else:
                # The spline solver stops at an absolute tolerance, so femtofarads are scaled to order one
                scale = float(np.max(np.abs(values))) or 1.0
                values = values / scale
            interpolator = RegularGridInterpolator((self.axes["vsb"], self.axes["vds"], self.axes["vgs"]), values,
                                                   method="cubic")
            # The interpolator's own spline gives the same numbers without its per-call checks, which cost
            # six times the evaluation; _inside has checked the points already
            spline = getattr(interpolator, "_spline", None) or interpolator
            self._slices[quantity, index] = lambda points: scale * spline(points)
        return self._slices[quantity, index]

    def _inside(self, name, values):
        axis = self.axes[name]
        first, last = float(axis[0]), float(axis[-1])
        if np.ndim(values) == 0:
            # Most lookups are of one point, which plain floats check in a fraction of the array path's time
            low = high = float(values)
            if not math.isfinite(low):
                raise TableError(f"{self.device} at {self.corner}: {name.upper()} is not a finite number")
        else:
            values = np.asarray(values, dtype=float)
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.device} at {self.corner}: {name.upper()} is not a finite number")
            low, high = values.min(), values.max()
        if low < first - TOLERANCE or high > last + TOLERANCE:
            bad = low if low < first - TOLERANCE else high
            raise TableError(f"{self.device} at {self.corner}: {name.upper()} {bad:.4g} V is outside the grid's "
                             f"{first:g} to {last:g} V")
        if np.ndim(values) == 0:
            return min(max(low, first), last)
        return np.clip(values, first, last)

    def check_length(self, length):
        if self.models and not self.models[0] - TOLERANCE <= length < self.models[1] - TOLERANCE:
            raise TableError(f"{self.device} at W = {self.width:g} um has models for L from {self.models[0]:g} "
                             f"to {self.models[1]:g} um only, not {length:g} um")
        if not self.lengths[0] - TOLERANCE <= length <= self.lengths[-1] + TOLERANCE:
            raise TableError(f"{self.device} at {self.corner}: L {length:g} um is outside the grid's "
                             f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")

    def bin_of(self, length):
        """The (lmin, lmax) in um of the bin that ngspice takes at this length."""
        if self.edges is None:
            raise TableError(f"{self.device} at {self.corner}: the table does not give its model bins")
        index = bisect.bisect_right(self.edges, length + TOLERANCE) - 1
        if not 0 <= index < len(self.edges) - 1:
            raise TableError(f"{self.device} at {self.corner}: L {length:g} um lies in no model bin from "
                             f"{self.edges[0]:g} to {self.edges[-1]:g} um")
        return self.edges[index], self.edges[index + 1]

    def neighbours(self, length):
        """Indices of the tabled lengths that a lookup at L reads: L itself, or one on either side in its bin."""
        if length not in self._neighbours:
            self.check_length(length)
            self._neighbours[length] = self._find_neighbours(length)
        return self._neighbours[length]

    def _find_neighbours(self, length):
        upper = int(np.searchsorted(self.lengths, length - TOLERANCE))
        if abs(self.lengths[upper] - length) <= TOLERANCE:
            return (upper,)
        lower = upper - 1
        own = self.bin_of(length)
        for index in (lower, upper):
            if self.bin_of(self.lengths[index]) != own:
                edge = next(edge for edge in self.edges if self.lengths[lower] < edge <= self.lengths[upper])
                raise TableError(f"{self.device} at {self.corner}: L {length:g} um lies in the bin from {own[0]:g} to "
                                 f"{own[1]:g} um but the tabled length {self.lengths[index]:.9g} um beside it does "
                                 f"not, and the lookup does not interpolate across the bin edge at {edge:g} um")
        return lower, upper

    def check_width(self, width):
        if width is not None and self.width is not None and abs(width - self.width) > TOLERANCE:
            raise TableError(f"{self.device} is tabled at a {self.width:g} um finger, not {width:g} um; "
                             f"build wider devices from that finger")

    def _stored(self, quantity, length, vds, vsb, vgs):
        found = self.neighbours(length)
        vsb, vds, vgs = np.broadcast_arrays(self._inside("vsb", vsb), self._inside("vds", vds),
                                            self._inside("vgs", vgs))
        points = np.stack([vsb.ravel(), vds.ravel(), vgs.ravel()], axis=-1)
        # Between two tabled lengths the figure is interpolated in log L, which the 1/L law follows
        if len(found) == 1:
            values = self._slice(quantity, found[0])(points)
        else:
            lower, upper = found
            share = math.log(length / self.lengths[lower]) / math.log(self.lengths[upper] / self.lengths[lower])
            values = (1 - share) * self._slice(quantity, lower)(points) + share * self._slice(quantity, upper)(points)
        if quantity in LOGARITHMIC:
            values = np.exp(values)
        return values.reshape(vgs.shape)

    def _value(self, quantity, length, vds, vsb, vgs):
        if quantity in STORED:
            return self._stored(quantity, length, vds, vsb, vgs)
        if quantity == "id_w":
            return self._stored("id", length, vds, vsb, vgs) / self.width * 1e6
        if quantity == "gm_id":
            return self._stored("gm", length, vds, vsb, vgs) / self._stored("id", length, vds, vsb, vgs)
        if quantity == "gm_gds":
            return self._stored("gm", length, vds, vsb, vgs) / self._stored("gds", length, vds, vsb, vgs)
        if quantity == "gmb_gm":
            return self._stored("gmb", length, vds, vsb, vgs) / self._stored("gm", length, vds, vsb, vgs)
        if quantity == "ft":
            return self._stored("gm", length, vds, vsb, vgs) / (2 * math.pi * self._stored("cgg", length, vds, vsb, vgs))
        raise TableError(f"no quantity {quantity!r}; the tables give {', '.join(STORED + DERIVED)}")

    def lookup(self, quantity, length, vds, vsb, vgs=None, gm_id=None, id_w=None, width=None):
        """A quantity of one finger at L (um), VDS and VSB (V) and one of VGS (V), gm/ID (1/V) or ID/W (uA/um)."""
        self.check_width(width)
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)) if value is not None]
        if len(given) != 1:
            raise TableError(f"give exactly one of vgs, gm_id and id_w, not {', '.join(given) or 'none'}")
        if vgs is None:
            vgs = self.vgs(length, vds, vsb, gm_id=gm_id, id_w=id_w)
        values = self._value(quantity, length, vds, vsb, vgs)
        return float(values) if values.ndim == 0 else values

    def vgs(self, length, vds, vsb, gm_id=None, id_w=None, width=None):
        """The VGS that gives a gm/ID or a current density at L, VDS and VSB."""
        self.check_width(width)
        if (gm_id is None) == (id_w is None):
            raise TableError("give exactly one of gm_id and id_w")
        quantity, target = ("gm_id", gm_id) if gm_id is not None else ("id_w", id_w)
        axis = self.axes["vgs"]
        curve = self._value(quantity, length, np.full(axis.shape, float(vds)), np.full(axis.shape, float(vsb)), axis)
        if quantity == "id_w":
            above = np.nonzero(curve >= target)[0]
            if target <= curve[0] or not above.size:
                raise TableError(f"{self.device} at {self.corner}: ID/W {target:g} uA/um is outside the grid's "
                                 f"{curve[0]:.3g} to {curve[-1]:.3g} uA/um at L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V")
            upper = above[0]
        else:
            # gm/ID falls from weak to strong inversion; the crossing nearest strong inversion is taken
            above = np.nonzero(curve >= target)[0]
            if not above.size or above[-1] == len(axis) - 1:
                raise TableError(f"{self.device} at {self.corner}: gm/ID {target:g} /V is outside the grid's "
                                 f"{curve.min():.3g} to {curve.max():.3g} /V at L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V")
            upper = above[-1] + 1

        def error(value):
            return float(self._value(quantity, length, vds, vsb, value)) - target

        return brentq(error, axis[upper - 1], axis[upper], xtol=1e-7)

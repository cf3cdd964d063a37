"""The node's mismatch line: the spread of its net conductance at the fundamental from the kit's mismatch
models. The kit's continuous models vary only vth0 under mismatch, by sw_mm_vth0_<device> / sqrt(W L)
(V, with W and L in um) for each finger; its oxide term is commented out. A shift of vth0 is the gate
voltage that it costs, so each group of interchangeable fingers is shifted through a source in series
with their gates, and the node's deck is run at plus and minus one group sigma."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import bench, loss, render, spice
from .extracted import write_cells
from .units import PredictionError

GLOBALS = "continuous/models_global.spice"  # beside the kit's model library
COEFFICIENT = re.compile(r"^\+?\s*sw_mm_vth0_sky130_fd_pr__(\S+)\s*=\s*([-+0-9.eE]+)", re.M)
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+(.*)$")
CELLS = ("gm_unit", "node_load", "loss_trim")
BENCH = "bench"  # the deck's own bias devices, which the Monte Carlo of the benches varies too


@dataclass(frozen=True)
class Group:
    """Fingers that share every net: their count in one integrator and the sigma of one finger's vth0."""
    cell: str
    names: tuple
    count: int
    sigma_v: float

    @property
    def name(self):
        return f"{self.cell}:{self.names[0].split('_')[0]}"


def coefficients(kit):
    """Each device's vth0 matching constant in V um, from the kit's global model parameters."""
    path = spice.library_path(kit).parent / GLOBALS
    if not path.is_file():
        raise PredictionError(f"the {kit} models lack {path}, which holds their matching constants")
    found = {name: float(value) for name, value in COEFFICIENT.findall(path.read_text())}
    if not found:
        raise PredictionError(f"{path}: no sw_mm_vth0 matching constant could be read")
    return found


def _size(rest, key):
    match = re.search(rf"\b{key}=([0-9.eE+-]+)", rest)
    if not match:
        raise PredictionError(f"a device line has no {key}=: {rest}")
    return float(match.group(1))


def groups(texts, instances, constants):
    """The groups of interchangeable fingers in these cell texts (cell -> rendered text), each counted over
    the instances of its cell in one integrator. A finger whose drain is its source carries nothing."""
    found = []
    for cell, text in texts.items():
        keyed = {}
        for line in text.splitlines():
            match = DEVICE.match(line.strip())
            if not match or match.group(6).startswith("cap_"):
                continue
            name, drain, gate, source, body, model, rest = match.groups()
            if drain == source:
                continue
            if model not in constants:
                raise PredictionError(f"{cell}: the kit gives no matching constant for {model}")
            width, length = _size(rest, "w"), _size(rest, "l")
            keyed.setdefault((drain, gate, source, body, model, width, length), []).append(name)
        for (*_, model, width, length), names in keyed.items():
            found.append(Group(cell, tuple(names), len(names) * instances.get(cell, 1),
                               constants[model] / math.sqrt(width * length)))
    return found


def shifted(text, names, volts):
    """The text with the named devices' vth0 raised by volts, a number or a parameter's expression: each
    takes its gate through a source that lowers it by as much."""
    value = volts if isinstance(volts, str) else f"{volts:.6g}"
    lines, seen = [], set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            gate = fields[2]
            fields[2] = f"{fields[0]}_gate"
            lines += [" ".join(fields), f"v{fields[0]}_shift {gate} {fields[0]}_gate dc {value}"]
            seen.add(fields[0])
        else:
            lines.append(line)
    if seen != set(names):
        raise PredictionError(f"no device line for {', '.join(sorted(set(names) - seen))}")
    return "\n".join(lines) + "\n"


def instances(sizing):
    """How many times one integrator holds each cell."""
    text = render.render(Path("cells") / "integrator.spice.j2", sizing)
    counts = dict.fromkeys(CELLS, 0)
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] in counts:
            counts[fields[-1]] += 1
    missing = [cell for cell, count in counts.items() if not count]
    if missing:
        raise PredictionError(f"the rendered integrator holds no {', '.join(missing)}")
    return counts


def line(sizing, corner, conditions, kit, folder, frequency_hz):
    """The sigma in S of the node's net conductance at this corner and frequency on the extracted cells, and
    each group's share of it in S."""
    constants = coefficients(kit)
    unit = sizing["gm_unit"]
    bias = bench.bias(unit, corner, unit["tail_ua_40mhz"][corner])
    texts = {cell: render.render(Path("cells") / f"{cell}.spice.j2", sizing) for cell in CELLS}
    found = groups(texts, instances(sizing), constants) + groups({BENCH: bias}, {}, constants)
    if not found:
        raise PredictionError("the node has no device to vary")
    names = [group.name for group in found]
    if len(set(names)) != len(names):
        raise PredictionError(f"two groups share a name: {', '.join(sorted(names))}")
    # One deck holds a zero source on every group's gates, each set by its own parameter, and steps each
    # group to plus and then minus its sigma in turn, so the models load once
    place = Path(folder)
    place.mkdir(parents=True, exist_ok=True)
    write_cells(sizing, place, extracted=True)
    parameters = {group.name: f"mismatch_{index}" for index, group in enumerate(found)}
    for cell in CELLS:
        path = place / f"{cell}.spice"
        text = path.read_text()
        for group in found:
            if group.cell == cell:
                text = shifted(text, group.names, "{" + parameters[group.name] + "}")
        path.write_text(text)

    def edit(text):
        for group in found:
            if group.cell == BENCH:
                text = shifted(text, group.names, "{" + parameters[group.name] + "}")
        return ".param " + " ".join(f"{name}=0" for name in parameters.values()) + "\n" + text

    runs, previous = [], None
    for group in found:
        for sign in (1, -1):
            setting = {previous: 0.0} if previous and previous != parameters[group.name] else {}
            setting[parameters[group.name]] = sign * group.sigma_v / math.sqrt(group.count)
            runs.append({"frequency": frequency_hz, "parameters": setting})
            previous = parameters[group.name]
    values = loss.node_conductances(sizing, corner, conditions, kit, place, runs, True, False, edit)
    shares = {group.name: abs(values[2 * index] - values[2 * index + 1]) / 2 for index, group in enumerate(found)}
    return math.sqrt(sum(value ** 2 for value in shares.values())), shares

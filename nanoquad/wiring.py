import re

from .units import PredictionError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
TOLERANCE = 0.15
LEAST_CHANGE_FF = 0.1  # a class of the common sources may move this much, however small it is

# Each common source's neighbours: the gate and drain of its pair's big device, and those of the other pair
PAIRS = {"s1": {"own_gate": "INP", "other_gate": "INN", "own_drain": "OUTN", "other_drain": "OUTP"},
         "s2": {"own_gate": "INN", "other_gate": "INP", "own_drain": "OUTP", "other_drain": "OUTN"}}
GROUNDS = ("VSS", "VBN")
FEEDTHROUGH = {"same": (("INP", "OUTP"), ("INN", "OUTN")), "crossed": (("INP", "OUTN"), ("INN", "OUTP"))}
CLASSES = ("ground", "between", "own_gate", "other_gate", "own_drain", "other_drain")
# loss_trim's tails: each pair's big devices take their gates from one wire and drain the other
TRIM_PAIRS = {"s1": {"big_gate": "OUTP", "big_drain": "OUTN"}, "s2": {"big_gate": "OUTN", "big_drain": "OUTP"}}
TRIM_CLASSES = ("ground", "between", "big_gate", "big_drain")
SMALL_CLASSES = ("common_source_ff", "trim_source_ff")  # whose figures may also move by LEAST_CHANGE_FF


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise PredictionError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitors(text, source="netlist"):
    """Every capacitor of a netlist as (line number, first node, second node, value in F)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise PredictionError(f"{source}:{number}: a capacitor line needs two nodes and a value")
        try:
            value = spice_number(fields[3])
        except PredictionError as error:
            raise PredictionError(f"{source}:{number}: {error}") from None
        found.append((number, fields[1], fields[2], value))
    return found


def node(text, plus="OUTP", minus="OUTN", source="netlist"):
    """Differential capacitance in F that an extraction's capacitors put on a node: the coupling between its
    wires counts whole, and a wire's capacitance to anything else counts a quarter, as half of a grounded
    capacitance on each wire."""
    coupling, grounded, seen = 0.0, 0.0, set()
    for _, first, second, value in capacitors(text, source):
        ends = {first, second}
        seen |= ends & {plus, minus}
        if ends == {plus, minus}:
            coupling += value
        elif ends & {plus, minus} and len(ends) == 2:
            grounded += value
    missing = {plus, minus} - seen
    if missing:
        raise PredictionError(f"{source}: no capacitor touches {', '.join(sorted(missing))}")
    return coupling + grounded / 4


def common_sources(text, source="netlist", pairs=PAIRS, classes=CLASSES, cell="unit"):
    """Wiring capacitance in fF on the common sources of an extracted gm_unit, or with TRIM_PAIRS and
    TRIM_CLASSES of a loss_trim, by class, each the mean of s1 and s2; between is the capacitance from s1
    to s2."""
    found = {name: dict.fromkeys(classes, 0.0) for name in pairs}
    seen = set()
    for number, first, second, value in capacitors(text, source):
        ends = {first, second}
        sources = ends & set(pairs)
        if not sources or len(ends) != 2:
            continue
        seen |= sources
        if sources == set(pairs):
            for name in pairs:
                found[name]["between"] += value * 1e15
            continue
        (name,), (other,) = sources, ends - sources
        kinds = [kind for kind, net in pairs[name].items() if net == other]
        if kinds:
            found[name][kinds[0]] += value * 1e15
        elif other in GROUNDS:
            found[name]["ground"] += value * 1e15
        else:
            raise PredictionError(f"{source}:{number}: {name} couples to {other}, which is none of the {cell}'s ports")
    missing = set(pairs) - seen
    if missing:
        raise PredictionError(f"{source}: no capacitor touches {', '.join(sorted(missing))}")
    return {kind: sum(found[name][kind] for name in pairs) / len(pairs) for kind in classes}


def feedthrough(text, source="netlist"):
    """Wiring capacitance in fF from the inputs to the outputs of an extracted gm_unit: same is the mean of
    INP to OUTP and INN to OUTN, crossed that of INP to OUTN and INN to OUTP."""
    found = dict.fromkeys(FEEDTHROUGH, 0.0)
    seen = set()
    for _, first, second, value in capacitors(text, source):
        for kind, pairs in FEEDTHROUGH.items():
            if {first, second} in [set(pair) for pair in pairs]:
                found[kind] += value * 1e15 / len(pairs)
                seen.add(kind)
    missing = set(FEEDTHROUGH) - seen
    if missing:
        raise PredictionError(f"{source}: no capacitor joins an input to an output ({', '.join(sorted(missing))})")
    return found


def junction(text, source="netlist", pairs=PAIRS):
    """Drawn diffusion of each common source of an extracted gm_unit or loss_trim: the mean over s1 and s2
    of the AD or AS (um2) and PD or PS (um) of every device strip on it."""
    found = {name: [0.0, 0.0] for name in pairs}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or "cap_mim" in line:
            continue
        values = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", line))
        for net, area, edge in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
            if net not in found:
                continue
            if area not in values or edge not in values:
                raise PredictionError(f"{source}:{number}: a device on {net} has no {area} or {edge}")
            try:
                found[net][0] += float(values[area])
                found[net][1] += float(values[edge])
            except ValueError:
                raise PredictionError(f"{source}:{number}: {values[area]!r} or {values[edge]!r} is not a number") from None
    missing = [name for name, (area, _) in found.items() if area == 0]
    if missing:
        raise PredictionError(f"{source}: no device strip lies on {', '.join(missing)}")
    return {"area_um2": sum(area for area, _ in found.values()) / len(found),
            "perimeter_um": sum(edge for _, edge in found.values()) / len(found)}


def figures(integrator_text, unit_text, trim_text, integrator_source="integrator", unit_source="gm_unit",
            trim_source="loss_trim"):
    """Every wiring figure that the sizing specification takes from an extraction, by its [wiring] key."""
    found = {"node_ff": node(integrator_text, "OUTP", "OUTN", integrator_source) * 1e15,
             "input_ff": node(integrator_text, "INP", "INN", integrator_source) * 1e15}
    for table, values in (("common_source_ff", common_sources(unit_text, unit_source)),
                          ("common_source_junction", junction(unit_text, unit_source)),
                          ("feedthrough_ff", feedthrough(unit_text, unit_source)),
                          ("trim_source_ff", common_sources(trim_text, trim_source, TRIM_PAIRS, TRIM_CLASSES,
                                                            "loss_trim")),
                          ("trim_source_junction", junction(trim_text, trim_source, TRIM_PAIRS))):
        found.update({f"{table}.{key}": value for key, value in values.items()})
    return found


def flat(table):
    """A [wiring] table with its subtables' keys written as subtable.key."""
    found = {}
    for key, value in table.items():
        if isinstance(value, dict):
            found.update({f"{key}.{inner}": item for inner, item in value.items()})
        elif not isinstance(value, str):
            found[key] = value
    return found


def compare(found, assumed):
    """Lines that compare each fresh figure with the specification's, and the names of those that differ by
    more than the tolerance. A class of the common sources, the units' or the trim's, may also move by
    LEAST_CHANGE_FF."""
    assumed = flat(assumed)
    lines, failed = [], []
    for name, value in found.items():
        if name not in assumed:
            raise PredictionError(f"the specification's [wiring] has no figure for {name}")
        expected = assumed[name]
        change = value - expected
        allowed = max(TOLERANCE * abs(expected), LEAST_CHANGE_FF if name.split(".")[0] in SMALL_CLASSES else 0.0)
        share = f"{change / expected:+.1%}" if expected else "new"
        lines.append(f"{name:<36} {value:9.4g} against {expected:9.4g} ({share})")
        if abs(change) > allowed:
            failed.append(name)
    return lines, failed

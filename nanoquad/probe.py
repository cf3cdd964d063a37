import math

from . import spice, tables

AC_FREQUENCY = 1e8  # Hz, where the capacitive currents of one finger are read


def _finger(kit, device, conditions, width, length, vgs, vds, vsb, title):
    """A deck of one finger at a bias point, with the source at VSB above the body (magnitudes for a PMOS)."""
    grid = tables.grids()[device]
    sign = 1 if grid.polarity == "n" else -1
    area, perimeter = grid.junctions(length, width)
    return f"""* {title}: {device} W={width:g} L={length:g} at {conditions['process']}, {conditions['temp']:g} C
{spice.model_library(kit, conditions['process'])}
.temp {conditions['temp']:g}
vs s 0 {sign * vsb:.6g}
vg g 0 dc {sign * (vgs + vsb):.6g} ac 0
vd d 0 dc {sign * (vds + vsb):.6g} ac 0
x1 d g s 0 sky130_fd_pr__{device} w={width:g} l={length:g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}
"""


OP_FIGURES = ("id", "gm", "vth", "cgg", "cgso", "cgdo", "cgbo")


def finger(kit, device, conditions, width, length, vgs, vds, vsb, folder):
    """ID, gm, vth and the total gate capacitance of one finger from a direct .op, and its total gate and
    drain capacitance from the imaginary part of an .ac current at each node in turn, in one deck, so
    the models load once; vth as ngspice gives it."""
    name = f"@m.x1.msky130_fd_pr__{device}"
    lines = [f'echo "{figure} = $&{name}[{figure}]"' for figure in OP_FIGURES]
    for node, source in (("gate", "vg"), ("drain", "vd")):
        lines += [f"alter {source} acmag = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let {node}_susceptance = imag({source}#branch)",
                  f'echo "{node}_susceptance = $&{node}_susceptance"', f"alter {source} acmag = 0"]
    deck = _finger(kit, device, conditions, width, length, vgs, vds, vsb, "one finger at its bias point")
    deck += ".control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n"
    names = OP_FIGURES + ("gate_susceptance", "drain_susceptance")
    found = spice.values(spice.run(deck, folder, "finger"), names, "finger")
    direct = {"id": abs(found["id"]), "gm": found["gm"], "vth": found["vth"],
              "cgg": found["cgg"] + found["cgso"] + found["cgdo"] + found["cgbo"]}
    # A source's branch current flows into its positive node, so the current into the finger is its negative
    measured = {node: -found[f"{node}_susceptance"] / (2 * math.pi * AC_FREQUENCY) for node in ("gate", "drain")}
    return direct, measured


def operating_point(kit, device, conditions, width, length, vgs, vds, vsb, folder):
    """ID, gm, vth and the total gate capacitance of one finger from a direct .op."""
    return finger(kit, device, conditions, width, length, vgs, vds, vsb, folder)[0]


def capacitances(kit, device, conditions, width, length, vgs, vds, vsb, folder):
    """Total gate and drain capacitance of one finger from the imaginary part of an .ac current."""
    return finger(kit, device, conditions, width, length, vgs, vds, vsb, folder)[1]


# Bias points of the table checks: each device near where the cells use it, off every grid point
POINTS = {
    "nfet_01v8_lvt": {"length": 1.0, "vgs": 0.557, "vds": 0.563, "vsb": 0.183},
    "pfet_01v8_lvt": {"length": 2.0, "vgs": 0.553, "vds": 0.412, "vsb": 0.0},
    "nfet_03v3_nvt": {"length": 0.55, "vgs": 0.203, "vds": 0.512, "vsb": 0.105},
}


def against_table(table, kit, conditions, folder, point=None):
    """Each figure of one finger from the table and from direct .op and .ac runs, as (table, direct) pairs."""
    point = point or POINTS[table.device]
    bias = (point["length"], point["vds"], point["vsb"])
    direct, measured = finger(kit, table.model, conditions, table.width, point["length"], point["vgs"],
                              point["vds"], point["vsb"], folder)
    found = {name: (table.lookup(name, *bias, vgs=point["vgs"]), direct[name]) for name in ("id", "gm", "cgg", "vth")}
    found["id_w"] = (table.lookup("id_w", *bias, vgs=point["vgs"]), direct["id"] / table.width * 1e6)
    found["ft"] = (table.lookup("ft", *bias, vgs=point["vgs"]), direct["gm"] / (2 * math.pi * direct["cgg"]))
    found["cgg_ac"] = (table.lookup("cgg", *bias, vgs=point["vgs"]), measured["gate"])
    found["cdd_ac"] = (table.lookup("cdd", *bias, vgs=point["vgs"]), measured["drain"])
    return found

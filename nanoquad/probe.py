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
vg g 0 dc {sign * (vgs + vsb):.6g} ac {{gate_ac}}
vd d 0 dc {sign * (vds + vsb):.6g} ac {{drain_ac}}
x1 d g s 0 sky130_fd_pr__{device} w={width:g} l={length:g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}
"""


def operating_point(kit, device, conditions, width, length, vgs, vds, vsb, folder):
    """ID, gm, vth and the total gate capacitance of one finger from a direct .op; vth as ngspice gives it."""
    name = f"@m.x1.msky130_fd_pr__{device}"
    figures = ("id", "gm", "vth", "cgg", "cgso", "cgdo", "cgbo")
    lines = "\n".join(f'echo "{figure} = $&{name}[{figure}]"' for figure in figures)
    deck = _finger(kit, device, conditions, width, length, vgs, vds, vsb, "one finger at its bias point")
    deck += f".param gate_ac=0 drain_ac=0\n.control\nop\n{lines}\n.endc\n.end\n"
    found = spice.values(spice.run(deck, folder, "finger_op"), figures, "finger_op")
    return {"id": abs(found["id"]), "gm": found["gm"], "vth": found["vth"],
            "cgg": found["cgg"] + found["cgso"] + found["cgdo"] + found["cgbo"]}


def capacitances(kit, device, conditions, width, length, vgs, vds, vsb, folder):
    """Total gate and drain capacitance of one finger from the imaginary part of an .ac current."""
    found = {}
    for node, source in (("gate", "vg"), ("drain", "vd")):
        deck = _finger(kit, device, conditions, width, length, vgs, vds, vsb, f"{node} capacitance")
        deck += (f".param gate_ac={1 if node == 'gate' else 0} drain_ac={1 if node == 'drain' else 0}\n"
                 f".control\nac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
                 f"let susceptance = imag({source}#branch)\n"
                 'echo "susceptance = $&susceptance"\n.endc\n.end\n')
        text = spice.run(deck, folder, f"finger_ac_{node}")
        # A source's branch current flows into its positive node, so the current into the finger is its negative
        found[node] = -spice.values(text, ["susceptance"], f"finger_ac_{node}")["susceptance"] / (2 * math.pi * AC_FREQUENCY)
    return found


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
    direct = operating_point(kit, table.model, conditions, table.width, point["length"], point["vgs"],
                             point["vds"], point["vsb"], folder)
    measured = capacitances(kit, table.model, conditions, table.width, point["length"], point["vgs"],
                            point["vds"], point["vsb"], folder)
    found = {name: (table.lookup(name, *bias, vgs=point["vgs"]), direct[name]) for name in ("id", "gm", "cgg", "vth")}
    found["id_w"] = (table.lookup("id_w", *bias, vgs=point["vgs"]), direct["id"] / table.width * 1e6)
    found["ft"] = (table.lookup("ft", *bias, vgs=point["vgs"]), direct["gm"] / (2 * math.pi * direct["cgg"]))
    found["cgg_ac"] = (table.lookup("cgg", *bias, vgs=point["vgs"]), measured["gate"])
    found["cdd_ac"] = (table.lookup("cdd", *bias, vgs=point["vgs"]), measured["drain"])
    return found

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nanoquad import render, tables

FOLDER = Path(__file__).parent
BIAS = {  # L (um), VDS (V), VSB (V)
    "nfet_01v8_lvt": (1.0, 0.5, 0.2),
    "pfet_01v8_lvt": (2.0, 0.4, 0.0),
    "nfet_03v3_nvt": (0.5, 0.5, 0.0),
}
FLOOR = 1e-3  # uA/um

kit, conditions = tables.corners()


# CURVES

def curves(table, length, vds, vsb):
    vgs = table.axes["vgs"]
    id_w = table.lookup("id_w", length, vds, vsb, vgs=vgs)
    gm_id = table.lookup("gm_id", length, vds, vsb, vgs=vgs)
    ft = table.lookup("ft", length, vds, vsb, vgs=vgs)
    kept = id_w > FLOOR
    return id_w[kept], gm_id[kept], ft[kept]


for device in tables.grids():
    length, vds, vsb = BIAS[device]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    for corner in conditions:
        id_w, gm_id, ft = curves(tables.load(device, corner), length, vds, vsb)
        left.semilogx(id_w, gm_id, label=corner)
        right.semilogy(gm_id, ft / 1e6, label=corner)

    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("fT (MHz)")
    right.legend(fontsize=6)
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"{device} ({kit}), L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V", fontsize=9)
    figure.tight_layout()
    figure.savefig(FOLDER / f"{device}.png", dpi=100)
    plt.close(figure)


# GM_UNIT INPUT AT 40 MHZ

unit = render.load("design/vco.sizing.toml")["gm_unit"]
width = (unit["ratio"] + 1) * unit["small_fingers"] * unit["finger_w_um"]
length, vds = unit["input_l_um"], 0.55

print("| corner | ID/W (uA/um) | VGS (V) | gm/ID (1/V) | fT (MHz) | gm/gds | vth (V) | vdsat (mV) |")
print("|---|---|---|---|---|---|---|---|")
for corner in conditions:
    table = tables.load(unit["device"], corner)
    vsb = unit["tail_vds_v"][corner]
    density = unit["tail_ua_40mhz"][corner] / width
    vgs = table.vgs(length, vds, vsb, id_w=density)
    value = {name: table.lookup(name, length, vds, vsb, vgs=vgs)
             for name in ("gm_id", "ft", "gm_gds", "vth", "vdsat")}
    print(f"| {corner} | {density:.3f} | {vgs:.3f} | {value['gm_id']:.1f} | {value['ft'] / 1e6:.0f} "
          f"| {value['gm_gds']:.0f} | {value['vth']:.3f} | {value['vdsat'] * 1e3:.0f} |")

import re
import subprocess
import tempfile
from pathlib import Path

from nanoquad import probe, render, tables, units

CORNERS = ("tt", "ss_cold_low", "ss_hot_low")
WIDTHS = (0.42, 0.5, 1.0)  # um, fingers of nfet_01v8_lvt for the width-bin check

kit, conditions = tables.corners()
scratch = Path(tempfile.mkdtemp(prefix="tables_checks_"))


# LOOKUP AGAINST ONE FINGER

print("| device | corner | ID (nA) | gm (uS) | cgg .op (fF) | cgg .ac (fF) | cdd .ac (fF) |")
print("|---|---|---|---|---|---|---|")
for device in probe.POINTS:
    for corner in ("tt", "ss_hot_low"):
        found = probe.against_table(tables.load(device, corner), kit, conditions[corner], scratch / device / corner)
        scale = {"id": 1e9, "gm": 1e6, "cgg": 1e15, "cgg_ac": 1e15, "cdd_ac": 1e15}
        cells = [f"{found[name][0] * factor:.4g} / {found[name][1] * factor:.4g}" for name, factor in scale.items()]
        print(f"| {device} | {corner} | " + " | ".join(cells) + " |")


# FINGER WIDTH

point = probe.POINTS["nfet_01v8_lvt"]
table = tables.load("nfet_01v8_lvt", "tt")
print("\n| finger W (um) | ID/W (uA/um) | vth (mV) |")
print("|---|---|---|")
print(f"| 0.5, table | {table.lookup('id_w', point['length'], point['vds'], point['vsb'], vgs=point['vgs']):.4f} "
      f"| {table.lookup('vth', point['length'], point['vds'], point['vsb'], vgs=point['vgs']) * 1e3:.1f} |")
for width in WIDTHS:
    direct = probe.operating_point(kit, "nfet_01v8_lvt", conditions["tt"], width, point["length"], point["vgs"],
                                   point["vds"], point["vsb"], scratch / f"width_{width}")
    print(f"| {width:g}, .op | {direct['id'] / width * 1e6:.4f} | {direct['vth'] * 1e3:.1f} |")


# GM_UNIT PREDICTED AGAINST GM_DC

predicted = units.predict_gm_unit(render.load("design/vco.sizing.toml"), corner_names=list(CORNERS))
print("\n| corner | gm (uS) | Gm(160 mV)/gm | HD3 at 160 mV (%) |")
print("|---|---|---|---|")
for corner in CORNERS:
    done = subprocess.run(["signoff", "sim", "signoff/vco.toml", "gm_dc", "--corner", corner, "--schematic",
                           "--out", str(scratch / f"gm_dc_{corner}")], capture_output=True, text=True, check=True)
    simulated = {name: float(value) for name, value in re.findall(r"\b(\w+)=([-+.\deE]+)", done.stdout)
                 if name in ("gm_us", "gm_ratio", "hd3_pct")}
    if len(simulated) != 3:
        raise SystemExit(f"gm_dc at {corner} printed {simulated}, not its three figures:\n{done.stdout}")
    cells = [f"{predicted[corner][name]:.4g} / {simulated[name]:.4g}" for name in ("gm_us", "gm_ratio", "hd3_pct")]
    print(f"| {corner} | " + " | ".join(cells) + " |")

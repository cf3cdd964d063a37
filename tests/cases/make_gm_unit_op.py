import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
TITLE = " BSIM4v5: Berkeley Short Channel IGFET Model-4"
WIDTH = 22

# BIAS PER DEVICE GROUP
# (vds, vdsat) of the tail (xt), branch (xb) and load (xa) devices at each swing extreme.
BIAS = {
    "op_40mhz_low.txt": {"xt": (0.1502, 0.0841), "xb": (0.6103, 0.1322), "xa": (-0.6021, -0.1317)},
    "op_40mhz_high.txt": {"xt": (0.1477, 0.0838), "xb": (0.6388, 0.1330), "xa": (-0.5874, -0.1309)},
    "op_max_low.txt": {"xt": (0.1681, 0.1032), "xb": (0.5962, 0.1473), "xa": (-0.6155, -0.1466)},
    "op_max_high.txt": {"xt": (0.1655, 0.1029), "xb": (0.6207, 0.1481), "xa": (-0.5990, -0.1458)},
}

# PLANTED LEAST MARGINS
# Each file has one device well below the rest, and the group's least sits in the first file
# of one group and the second of the other.
PLANTED = {
    "op_40mhz_low.txt": ("m.xdut.xb2_3.msky130_fd_pr__nfet_01v8_lvt", 0.1900, 0.1288),
    "op_40mhz_high.txt": ("m.xdut.xt1_7.msky130_fd_pr__nfet_01v8_lvt", 0.1321, 0.0836),
    "op_max_low.txt": ("m.xdut.xt2_30.msky130_fd_pr__nfet_01v8_lvt", 0.1557, 0.1034),
    "op_max_high.txt": ("m.xdut.xa1_2.msky130_fd_pr__pfet_01v8_lvt", -0.2010, -0.1440),
}

# Outside the cell under test, so the post must pass over it.
BIAS_DEVICE = ("m.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt", 0.0612, 0.0811)


def devices():
    listing = (HERE / "gm_unit_show_op.txt").read_text()
    names = re.findall(r"m\.xdut\.(x[a-z]\d_\d+)\.", listing)
    return [f"m.xdut.{name}.msky130_fd_pr__{'pfet' if name.startswith('xa') else 'nfet'}_01v8_lvt" for name in names]


def column(word):
    return word[:WIDTH - 1].rjust(WIDTH)


def block(rows):
    lines = [TITLE]
    for key in ("device", "model", "vds", "vdsat", "id"):
        lines.append(key.rjust(11) + "".join(column(row[key]) for row in rows))
    return "\n".join(lines) + "\n"


def row(name, vds, vdsat):
    instance = name.split(".")[2]
    model = "plowvt_model" if "pfet" in name else "nlowvt_model"
    return {"device": name, "model": f"xdut.{instance}:{model}", "vds": f"{vds:.6g}", "vdsat": f"{vdsat:.6g}",
            "id": f"{1.12121e-06 if vds > 0.3 or vds < -0.3 else 5.60607e-07:.6g}"}


def listing(file_name):
    bias = BIAS[file_name]
    planted, planted_vds, planted_vdsat = PLANTED[file_name]
    rows = []
    for name in devices():
        vds, vdsat = (planted_vds, planted_vdsat) if name == planted else bias[name.split(".")[2][:2]]
        rows.append(row(name, vds, vdsat))
    rows.insert(len(rows) // 2, row(*BIAS_DEVICE))
    blocks = [block(rows[start:start + 3]) for start in range(0, len(rows), 3)]
    return "* written by tests/cases/make_gm_unit_op.py\n" + "\n".join(blocks)


if __name__ == "__main__":
    for file_name in BIAS:
        path = HERE / "gm_unit_op" / file_name
        path.write_text(listing(file_name))
        print(f"wrote {path}")

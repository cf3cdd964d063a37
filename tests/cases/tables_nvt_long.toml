# The native device at a length its models do not cover
strip_um = 0.28
pitch_um = 0.5

[device.nfet_03v3_nvt]
polarity = "n"
finger_w_um = 2.0
lengths_um = [0.5, 1.0]
vsb_v = [0.0, 0.1, 0.2, 0.3]
vgs_v = { start = 0.0, stop = 1.2, step = 0.1 }
vds_v = { start = 0.1, stop = 1.2, step = 0.1 }

* behavioural multi-tanh doublet writing gm_unit_dc.txt for the gm_unit_dc post test
* itail = 20 uA, vt = 25.852 mV, vo = vt ln 3 = 28.401 mV
vd vd 0 0
vsense out 0 0
bdut out 0 i = 10e-6 * (tanh((v(vd) + 28.401e-3) / 51.704e-3) + tanh((v(vd) - 28.401e-3) / 51.704e-3))
.control
dc vd -0.25 0.25 1m
wrdata gm_unit_dc.txt i(vsense)
.endc
.end

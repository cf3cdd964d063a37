* {{ banner }}
* gm_unit: multi-tanh doublet transconductor with its two NMOS tails, no load.
* Each device is a row of identical fingers, one instance per finger.
* Each common source has a MIM to the gate of its pair's big device, sized by `nanoquad size`
* to cancel the lead of the sources' wiring.

.subckt gm_unit INP INN OUTP OUTN VBN VSS
* PAIR 1, big device on INP
{% for i in range(big) -%}
xa1_{{ i + 1 }} OUTN INP s1 VSS sky130_fd_pr__{{ g.device }} w={{ g.finger_w_um }} l={{ g.input_l_um }}
{% endfor -%}
{% for i in range(small) -%}
xb1_{{ i + 1 }} OUTP INN s1 VSS sky130_fd_pr__{{ g.device }} w={{ g.finger_w_um }} l={{ g.input_l_um }}
{% endfor %}
* PAIR 2, big device on INN
{% for i in range(small) -%}
xa2_{{ i + 1 }} OUTN INP s2 VSS sky130_fd_pr__{{ g.device }} w={{ g.finger_w_um }} l={{ g.input_l_um }}
{% endfor -%}
{% for i in range(big) -%}
xb2_{{ i + 1 }} OUTP INN s2 VSS sky130_fd_pr__{{ g.device }} w={{ g.finger_w_um }} l={{ g.input_l_um }}
{% endfor %}
* TAILS
{% for i in range(g.tail_fingers) -%}
xt1_{{ i + 1 }} s1 VBN VSS VSS sky130_fd_pr__{{ g.tail_device }} w={{ g.finger_w_um }} l={{ g.tail_l_um }}
{% endfor -%}
{% for i in range(g.tail_fingers) -%}
xt2_{{ i + 1 }} s2 VBN VSS VSS sky130_fd_pr__{{ g.tail_device }} w={{ g.finger_w_um }} l={{ g.tail_l_um }}
{% endfor -%}
* PHASE CAPACITORS, TOP PLATE ON THE COMMON SOURCE
xc1 s1 INP sky130_fd_pr__cap_mim_m3_1 w={{ g.phase_mim_um }} l={{ g.phase_mim_um }}
xc2 s2 INN sky130_fd_pr__cap_mim_m3_1 w={{ g.phase_mim_um }} l={{ g.phase_mim_um }}
.ends gm_unit

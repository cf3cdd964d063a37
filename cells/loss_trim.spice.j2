* {{ banner }}
* loss_trim: a gm_unit variant wired onto its own node as a negative conductance. Its gates and
* drains are the node, each pair's big device drains the opposite wire, and the tails are a counted
* number of fingers on VBN, so the conductance follows IABC.

.subckt loss_trim OUTP OUTN VBN VSS
{%- set t = sizing.loss_trim %}
{%- set big = t.ratio * t.small_fingers %}
* PAIR 1, big device on OUTP
{% for k in range(big) -%}
xa1_{{ k + 1 }} OUTN OUTP s1 VSS sky130_fd_pr__{{ t.device }} w={{ t.finger_w_um }} l={{ t.input_l_um }}
{% endfor -%}
{% for k in range(t.small_fingers) -%}
xb1_{{ k + 1 }} OUTP OUTN s1 VSS sky130_fd_pr__{{ t.device }} w={{ t.finger_w_um }} l={{ t.input_l_um }}
{% endfor %}
* PAIR 2, big device on OUTN
{% for k in range(t.small_fingers) -%}
xa2_{{ k + 1 }} OUTN OUTP s2 VSS sky130_fd_pr__{{ t.device }} w={{ t.finger_w_um }} l={{ t.input_l_um }}
{% endfor -%}
{% for k in range(big) -%}
xb2_{{ k + 1 }} OUTP OUTN s2 VSS sky130_fd_pr__{{ t.device }} w={{ t.finger_w_um }} l={{ t.input_l_um }}
{% endfor %}
* TAILS
{% for k in range(t.tail_fingers) -%}
xt1_{{ k + 1 }} s1 VBN VSS VSS sky130_fd_pr__{{ t.tail_device }} w={{ t.finger_w_um }} l={{ t.tail_l_um }}
{% endfor -%}
{% for k in range(t.tail_fingers) -%}
xt2_{{ k + 1 }} s2 VBN VSS VSS sky130_fd_pr__{{ t.tail_device }} w={{ t.finger_w_um }} l={{ t.tail_l_um }}
{% endfor -%}
.ends loss_trim

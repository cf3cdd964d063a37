* {{ banner }}
* integrator: {{ i.units }} gm_units on one differential node, its node_load, its loss_trim and the
* floating capacitor, built as two antiparallel halves so that each wire carries one bottom plate.

.subckt integrator INP INN OUTP OUTN VCM VBN VDD VSS
{% for k in range(i.units) -%}
xg{{ k + 1 }} INP INN OUTP OUTN VBN VSS gm_unit
{% endfor -%}
xl OUTP OUTN VCM VBN VDD VSS node_load
xt OUTP OUTN VBN VSS loss_trim
xc1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w={{ i.mim_w_um }} l={{ i.mim_l_um }}
xc2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w={{ i.mim_w_um }} l={{ i.mim_l_um }}
.ends integrator

* doublet DC transfer with ideal tails, for choosing the width ratio and density
$models
.temp $temp
vd vd 0 0
vcm cm 0 0.8
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5
vop outp 0 0.8
von outn 0 0.8
xa1 outn inp s1 0 sky130_fd_pr__nfet_01v8_lvt w=$finger l=$length m=$big
xb1 outp inn s1 0 sky130_fd_pr__nfet_01v8_lvt w=$finger l=$length m=$small
xa2 outn inp s2 0 sky130_fd_pr__nfet_01v8_lvt w=$finger l=$length m=$small
xb2 outp inn s2 0 sky130_fd_pr__nfet_01v8_lvt w=$finger l=$length m=$big
itail1 s1 0 $current
itail2 s2 0 $current
.control
dc vd -0.25 0.25 0.002
let idiff = i(vop) - i(von)
wrdata doublet_dc.txt idiff
.endc
.end

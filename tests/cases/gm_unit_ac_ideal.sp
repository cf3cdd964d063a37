* ideal transconductor for the gm_ac post: 50 uS behind a 2 GHz pole, with 20 fF from its input to the outputs
vd vd 0 dc 0 ac 1
einp inp 0 vd 0 0.5
einn inn 0 vd 0 -0.5
vop outp 0 0
von outn 0 0
* TRANSCONDUCTANCE BEHIND A POLE
ediff diff 0 inp inn 1
rpole diff lagged 1k
cpole lagged 0 79.577f
gp outp 0 lagged 0 -25u
gn outn 0 lagged 0 25u
* SOURCE CAPACITANCE, A LEAD IN THE SAME SENSE AS THE TRANSCONDUCTANCE
cleadp inp outp 10f
cleadn inn outn 10f
.control
ac dec 50 1k 1g
let idiff = i(vop) - i(von)
wrdata gm_unit_ac.txt idiff
.endc
.end

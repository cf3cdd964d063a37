* tail finger group at a fixed drain voltage: gate voltage and vdsat at a given current
$models
.temp $temp
vd d 0 $vds
vg g 0 0.5
xtail d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=$finger l=$length m=$fingers
.control
let low = 0
let high = 1.2
let step = 0
while step < 32
  let middle = (low + high) / 2
  alter vg dc = middle
  op
  if -i(vd) > $current
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
print middle
print @m.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end

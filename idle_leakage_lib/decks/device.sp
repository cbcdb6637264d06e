* idle-leakage-lib operating point of one $model, W = $w um, L = $l um
$limits
$models
.temp 25
x1 d g s b $model w=$w l=$l
vd d 0 $vd
vg g 0 $vg
vs s 0 $vs
vb b 0 $vb

.control
op
let id = i(vd)
print id
echo ngspice-done
.endc
.end

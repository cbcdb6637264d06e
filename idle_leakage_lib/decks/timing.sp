* idle-leakage-lib timing of $cell, $pin to $output with $side, at $corner, $count points
$limits
$models
.temp $temp
.option reltol=$reltol chgtol=$chgtol
$subckt
xcell $ports $cell
$sources
vin $pin_node 0 pwl(0 0 1n 0)
cload $output_node 0 1f

.control
$points
echo ngspice-done
.endc
.end

* idle-leakage-lib $timing_type of $cell, $pin to $output with $side, at $corner, $count points
$limits
$models
.temp $temp
.option reltol=$reltol chgtol=$chgtol
* the pull's switch, driven by a 0 or 1 V control
.model pullsw sw vt=0.5 vh=0.2 ron=$switch_on roff=1e16
$subckt
xcell $ports $cell
$sources
vin $pin_node 0 pwl(0 0 1n 0)
$load
$pull

.control
$points
echo ngspice-done
.endc
.end

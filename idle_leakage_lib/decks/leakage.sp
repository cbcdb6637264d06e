* idle-leakage-lib leakage of $cell at $corner, $count states
$limits
$models
.temp $temp
$subckt
vsweep sweep 0 0

* STATES
$instances

$nodesets

.control
$ladder
echo ngspice-done
.endc
.end

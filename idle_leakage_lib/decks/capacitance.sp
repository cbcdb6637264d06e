* idle-leakage-lib pin capacitance of $cell at $corner, charge over swing
$limits
$models
.temp $temp
.option reltol=1e-4
$subckt

* PINS
$instances

.control
$limit
$transient
$measures
echo ngspice-done
.endc
.end

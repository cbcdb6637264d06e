* idle-leakage-lib playback of $cell, state $state, at $corner
$limits
$models
.include "$netlist"
.temp $temp
$options

$instance
$sources

$nodeset

.control
op
$prints
echo ngspice-done
.endc
.end

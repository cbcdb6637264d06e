* idle-leakage-lib whole-netlist operating points of $top on $library at $corner, $count vectors
$limits
$models
$includes
.temp $temp

* RAILS
vvpwr vpwr 0 $vdd
vvpb vpb 0 $vdd
vvgnd vgnd 0 0
vvnb vnb 0 0
vtie0 tie0 0 0
vtie1 tie1 0 $vdd

* INPUTS
$sources

* INSTANCES
$instances

$nodeset

.control
$steps
echo ngspice-done
.endc
.end

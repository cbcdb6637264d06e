* idle-leakage-lib chain $top on $library at $corner, input $edge
$limits
$models
$includes
.temp $temp
.option reltol=$reltol chgtol=$chgtol

* RAILS
vvpwr vpwr 0 $vdd
vvpb vpb 0 $vdd
vvgnd vgnd 0 0
vvnb vnb 0 0
vtie0 tie0 0 0
vtie1 tie1 0 $vdd

* INPUT AND LOAD
vin $input 0 pwl(0 $start $begin $start $finish $end)
cload $output 0 $load

* STAGES
$instances

.control
$steps
echo ngspice-done
.endc
.end

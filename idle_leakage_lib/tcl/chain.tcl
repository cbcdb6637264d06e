# The caller sets library, netlist, top, input, output, transition, load and sdf, then sources this script.

read_liberty $library
puts "paths: library read"
read_verilog $netlist
link_design $top
puts "paths: design linked"
set_input_transition $transition [get_ports $input]
set_load $load [get_ports $output]

# FROM THE LIBERTY
foreach edge {rise fall} {
    puts "paths: $edge from the library"
    report_checks -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output] \
        -format full -digits 6 -fields {slew cap input_pins}
}

# FROM THE SDF
write_sdf -digits 6 $sdf
puts "paths: sdf written"
read_sdf $sdf
puts "paths: sdf read"
foreach edge {rise fall} {
    puts "paths: $edge from the sdf"
    report_checks -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output] \
        -format full -digits 6 -fields {slew cap input_pins}
}
puts "paths: done"

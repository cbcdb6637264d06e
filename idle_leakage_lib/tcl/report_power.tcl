# The caller sets library, netlist, top and duty_file, then sources this script.

read_liberty $library
puts "check: library read"
read_verilog $netlist
link_design $top
puts "check: design linked"

# DUTIES
# -activity needs a clock, which a combinational design lacks (error 307)
set duties [open $duty_file r]
while {[gets $duties line] >= 0} {
    if {[llength $line] != 2} {
        error "duty line not understood: $line"
    }
    lassign $line pin duty
    set_power_activity -input_port $pin -duty $duty -density 0
}
close $duties
puts "check: duties set"

# REPORTS
report_power -digits 6
puts "check: instances"
report_power -instances [get_cells *] -digits 6
puts "check: done"

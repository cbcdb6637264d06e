# The caller sets library, netlist, top, duty_file and tied_file, then sources this script.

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

# OpenSTA gives a pin on a constant its default activity, duty 0.5, unless told its level
set tied [open $tied_file r]
while {[gets $tied line] >= 0} {
    if {[llength $line] != 2} {
        error "tied pin line not understood: $line"
    }
    lassign $line path level
    set pins [get_pins $path]
    if {[llength $pins] != 1} {
        error "tied pin $path is not one pin of the design"
    }
    set_power_activity -pins $pins -duty $level -density 0
}
close $tied
puts "check: duties set"

# REPORTS
report_power -digits 6
puts "check: instances"
report_power -instances [get_cells *] -digits 6
puts "check: done"

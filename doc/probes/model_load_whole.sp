* One nfet_01v8 operating point on the whole tt model section
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

* DEVICE
x1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vdrain drain 0 1.8
vgate gate 0 1.8

.control
op
let drain_current_ua = -i(vdrain) * 1e6
print drain_current_ua
echo done
.endc
.end

* pfet_01v8_mvt at W = 1.675 um, L = 0.15 um, switched on
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

* DEVICE
* W = 1.675 um is the lower edge (wmin) of the model's first bin.
x1 drain gate source bulk sky130_fd_pr__pfet_01v8_mvt w=1.675 l=0.15
vdrain drain 0 0
vgate gate 0 0
vsource source 0 1.8
vbulk bulk 0 1.8

.control
op
let drain_current_ua = i(vdrain) * 1e6
print drain_current_ua
echo done
.endc
.end

* One nfet_01v8 operating point on every file of the tt model section, included directly
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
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

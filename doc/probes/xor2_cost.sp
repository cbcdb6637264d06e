* xor2_1 transient of 3 ns for its CPU time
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
.temp 25

* CELL
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* SUPPLIES
vpower power 0 1.8
vground ground 0 0

* CELL INSTANCE
va a 0 pwl(0 0 0.2n 0 0.3n 1.8 1.2n 1.8 1.3n 0)
x1 a ground ground ground power power x sky130_fd_sc_hd__xor2_1
cload x 0 5f

.control
tran 1p 3n 0 1p
meas tran x_fall_s trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
rusage time
echo done
.endc
.end

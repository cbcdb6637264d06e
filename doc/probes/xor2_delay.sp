* xor2_1 A to X delays with B low and with B high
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

* STIMULUS
* A rises from 0 to 1.8 V in 100 ps at 0.2 ns and falls in 100 ps at 1.2 ns.
va a 0 pwl(0 0 0.2n 0 0.3n 1.8 1.2n 1.8 1.3n 0)
vb_high b_high 0 1.8

* CELLS
xb_low a ground ground ground power power x_b_low sky130_fd_sc_hd__xor2_1
cb_low x_b_low 0 5f
xb_high a b_high ground ground power power x_b_high sky130_fd_sc_hd__xor2_1
cb_high x_b_high 0 5f

.control
tran 1p 2.2n 0 1p
* With B low X follows A, so X falls for a falling A; with B high X falls for a rising A.
meas tran b_low_x_fall_s trig v(a) val=0.9 fall=1 targ v(x_b_low) val=0.9 fall=1
meas tran b_low_x_rise_s trig v(a) val=0.9 rise=1 targ v(x_b_low) val=0.9 rise=1
meas tran b_high_x_fall_s trig v(a) val=0.9 rise=1 targ v(x_b_high) val=0.9 fall=1
meas tran b_high_x_rise_s trig v(a) val=0.9 fall=1 targ v(x_b_high) val=0.9 rise=1
let b_low_x_fall_ps = b_low_x_fall_s * 1e12
let b_low_x_rise_ps = b_low_x_rise_s * 1e12
let b_high_x_fall_ps = b_high_x_fall_s * 1e12
let b_high_x_rise_ps = b_high_x_rise_s * 1e12
print b_low_x_fall_ps b_low_x_rise_ps b_high_x_fall_ps b_high_x_rise_ps
echo done
.endc
.end

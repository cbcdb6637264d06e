* ebufn_2 output leakage alone and on a two-driver bus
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

.subckt driver a te_b z
x1 a te_b ground substrate nwell power z sky130_fd_sc_hd__ebufn_2
vpower power 0 1.8
vnwell nwell 0 1.8
vground ground 0 0
vsubstrate substrate 0 0
.ends

* ALONE
* The enabled drivers have A high and give Z 1.8 V. Z is held there, except at xenabled_free.
xenabled high 0 enabled_z driver
venabled_z enabled_z 0 1.8
xdisabled_a_low 0 high disabled_a_low_z driver
vdisabled_a_low_z disabled_a_low_z 0 1.8
xdisabled_a_high high high disabled_a_high_z driver
vdisabled_a_high_z disabled_a_high_z 0 1.8
xenabled_free high 0 enabled_free_z driver
vhigh high 0 1.8

* BUS
xbus_a_low_enabled high 0 bus_a_low_z driver
xbus_a_low_disabled 0 high bus_a_low_z driver
xbus_a_high_enabled high 0 bus_a_high_z driver
xbus_a_high_disabled high high bus_a_high_z driver

vsweep sweep 0 0

.control
option gmin=1e-18 abstol=1e-20
dc vsweep 0 1e-3 1e-3
meas dc enabled_vpwr find i(v.xenabled.vpower) at=0
meas dc enabled_vpb find i(v.xenabled.vnwell) at=0
meas dc enabled_z find i(venabled_z) at=0
meas dc enabled_free_vpwr find i(v.xenabled_free.vpower) at=0
meas dc enabled_free_vpb find i(v.xenabled_free.vnwell) at=0
meas dc disabled_a_low_vpwr find i(v.xdisabled_a_low.vpower) at=0
meas dc disabled_a_low_vpb find i(v.xdisabled_a_low.vnwell) at=0
meas dc disabled_a_low_z find i(vdisabled_a_low_z) at=0
meas dc disabled_a_high_vpwr find i(v.xdisabled_a_high.vpower) at=0
meas dc disabled_a_high_vpb find i(v.xdisabled_a_high.vnwell) at=0
meas dc disabled_a_high_z find i(vdisabled_a_high_z) at=0
meas dc bus_a_low_enabled_vpwr find i(v.xbus_a_low_enabled.vpower) at=0
meas dc bus_a_low_enabled_vpb find i(v.xbus_a_low_enabled.vnwell) at=0
meas dc bus_a_low_disabled_vpwr find i(v.xbus_a_low_disabled.vpower) at=0
meas dc bus_a_low_disabled_vpb find i(v.xbus_a_low_disabled.vnwell) at=0
meas dc bus_a_low_level find v(bus_a_low_z) at=0
meas dc bus_a_high_enabled_vpwr find i(v.xbus_a_high_enabled.vpower) at=0
meas dc bus_a_high_enabled_vpb find i(v.xbus_a_high_enabled.vnwell) at=0
meas dc bus_a_high_disabled_vpwr find i(v.xbus_a_high_disabled.vpower) at=0
meas dc bus_a_high_disabled_vpb find i(v.xbus_a_high_disabled.vnwell) at=0
meas dc bus_a_high_level find v(bus_a_high_z) at=0

* FIGURES
* A source's current flows into its positive node, so a cell draws the negative.
let z_current_a_low_pa = -disabled_a_low_z * 1e12
let z_current_a_high_pa = -disabled_a_high_z * 1e12
let enabled_pw = -1.8e12 * (enabled_vpwr + enabled_vpb)
let enabled_free_pw = -1.8e12 * (enabled_free_vpwr + enabled_free_vpb)
let enabled_output_pw = -1.8e12 * enabled_z
let disabled_a_low_pw = -1.8e12 * (disabled_a_low_vpwr + disabled_a_low_vpb)
let disabled_a_high_pw = -1.8e12 * (disabled_a_high_vpwr + disabled_a_high_vpb)
let output_a_low_pw = 1.8 * z_current_a_low_pa
let output_a_high_pw = 1.8 * z_current_a_high_pa
let bus_a_low_pw = -1.8e12 * (bus_a_low_enabled_vpwr + bus_a_low_enabled_vpb + bus_a_low_disabled_vpwr + bus_a_low_disabled_vpb)
let bus_a_high_pw = -1.8e12 * (bus_a_high_enabled_vpwr + bus_a_high_enabled_vpb + bus_a_high_disabled_vpwr + bus_a_high_disabled_vpb)
let sum_a_low_pw = enabled_pw + disabled_a_low_pw
let sum_a_high_pw = enabled_pw + disabled_a_high_pw
let miss_a_low_pct = 100 * (bus_a_low_pw - sum_a_low_pw) / bus_a_low_pw
let miss_a_high_pct = 100 * (bus_a_high_pw - sum_a_high_pw) / bus_a_high_pw
let miss_with_output_a_low_pct = 100 * (bus_a_low_pw - sum_a_low_pw - output_a_low_pw) / bus_a_low_pw
let miss_with_output_a_high_pct = 100 * (bus_a_high_pw - sum_a_high_pw - output_a_high_pw) / bus_a_high_pw
let miss_free_a_low_pct = 100 * (bus_a_low_pw - enabled_free_pw - disabled_a_low_pw) / bus_a_low_pw
let miss_free_a_high_pct = 100 * (bus_a_high_pw - enabled_free_pw - disabled_a_high_pw) / bus_a_high_pw
let miss_free_with_output_a_low_pct = 100 * (bus_a_low_pw - enabled_free_pw - disabled_a_low_pw - output_a_low_pw) / bus_a_low_pw
let miss_free_with_output_a_high_pct = 100 * (bus_a_high_pw - enabled_free_pw - disabled_a_high_pw - output_a_high_pw) / bus_a_high_pw
let miss_both_outputs_a_low_pct = 100 * (bus_a_low_pw - sum_a_low_pw - enabled_output_pw - output_a_low_pw) / bus_a_low_pw
let miss_both_outputs_a_high_pct = 100 * (bus_a_high_pw - sum_a_high_pw - enabled_output_pw - output_a_high_pw) / bus_a_high_pw
print z_current_a_low_pa z_current_a_high_pa
print enabled_pw disabled_a_low_pw disabled_a_high_pw output_a_low_pw output_a_high_pw
print enabled_free_pw enabled_output_pw
print bus_a_low_pw sum_a_low_pw miss_a_low_pct miss_with_output_a_low_pct miss_both_outputs_a_low_pct
print bus_a_high_pw sum_a_high_pw miss_a_high_pct miss_with_output_a_high_pct miss_both_outputs_a_high_pct
print miss_free_a_low_pct miss_free_with_output_a_low_pct
print miss_free_a_high_pct miss_free_with_output_a_high_pct
echo done
.endc
.end

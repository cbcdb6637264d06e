* nand3_1 current into VPB with all inputs high, without and with diffusion areas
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

* CELLS
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* The kit's CDL has no ad, as, pd or ps for nand3_1, so these follow W x 0.29 um:
* ad = as = 0.29 W um2, pd = ps = 2 (W + 0.29) um.
* They lower VPB: BSIM4 gives a junction with no area or perimeter a saturation current of 1e-14 A.
.subckt nand3_areas A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2 VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* INSTANCES
xkit high high high 0 kit_vnb kit_vpb kit_vpwr kit_y sky130_fd_sc_hd__nand3_1
vkit_vnb kit_vnb 0 0
vkit_vpb kit_vpb 0 1.8
vkit_vpwr kit_vpwr 0 1.8
vkit_y kit_y 0 0
xareas high high high 0 areas_vnb areas_vpb areas_vpwr areas_y nand3_areas
vareas_vnb areas_vnb 0 0
vareas_vpb areas_vpb 0 1.8
vareas_vpwr areas_vpwr 0 1.8
vareas_y areas_y 0 0
vhigh high 0 1.8
vsweep sweep 0 0

.control
save all @m.xkit.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xkit.x4.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xkit.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xkit.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xareas.x0.msky130_fd_pr__pfet_01v8_hvt[ibs]
option gmin=1e-18 abstol=1e-20
dc vsweep 0 1e-3 1e-3
meas dc kit_vpb_current find i(vkit_vpb) at=0
meas dc areas_vpb_current find i(vareas_vpb) at=0
* X0 and X4 have Y on their source terminal, so their gate-induced leakage is igisl.
meas dc gidl_x0 find @m.xkit.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] at=0
meas dc gidl_x4 find @m.xkit.x4.msky130_fd_pr__pfet_01v8_hvt[igisl] at=0
meas dc gidl_x5 find @m.xkit.x5.msky130_fd_pr__pfet_01v8_hvt[igidl] at=0
meas dc junction_kit_x0 find @m.xkit.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] at=0
meas dc junction_areas_x0 find @m.xareas.x0.msky130_fd_pr__pfet_01v8_hvt[ibs] at=0
let kit_vpb_pa = -kit_vpb_current * 1e12
let areas_vpb_pa = -areas_vpb_current * 1e12
let gidl_pa = (gidl_x0 + gidl_x4 + gidl_x5) * 1e12
let areas_change_pct = 100 * (areas_vpb_pa - kit_vpb_pa) / kit_vpb_pa
print kit_vpb_pa gidl_pa areas_vpb_pa areas_change_pct
echo done
.endc
.end

* ebufn_2 Z charge over swing with the driver off at -40 C 1.62 V, split by device terminal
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
.options itl1=100 itl2=50 itl4=10 gminsteps=10 srcsteps=10
.option reltol=1e-4
.temp -40

* CELLS
* ill_lvt__ebufn_2 and ill_std__ebufn_2 as char writes them, with a 0 V source in series with every
* terminal of MMN0, MMP1 and MMP0. Each source's + node is the cell's net, so its current is the current
* into that device terminal.
.subckt lvt_sensed A TE_B VGND VNB VPB VPWR Z
XMMN0_0 n0d n0g n0s n0b sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMMN0_1 n0d n0g n0s n0b sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
vn0d Z n0d 0
vn0g net35 n0g 0
vn0s sndA n0s 0
vn0b VNB n0b 0
XMMN1_0 sndA net39 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMMN1_1 sndA net39 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMMIN1 net39 TE_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMI6 net35 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMMP0_0 p0d p0g p0s p0b sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.355
XMMP0_1 p0d p0g p0s p0b sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.355
vp0d VPWR p0d 0
vp0g TE_B p0g 0
vp0s sndTEB p0s 0
vp0b VPB p0b 0
XMMP1_0 p1d p1g p1s p1b sky130_fd_pr__pfet_01v8_lvt w=1.005 l=0.355
XMMP1_1 p1d p1g p1s p1b sky130_fd_pr__pfet_01v8_lvt w=1.005 l=0.355
vp1d sndTEB p1d 0
vp1g net35 p1g 0
vp1s Z p1s 0
vp1b VPB p1b 0
XMMIP1 net39 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.355
XMI5 net35 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.355
.ends lvt_sensed

.subckt std_sensed A TE_B VGND VNB VPB VPWR Z
XMMN0_0 n0d n0g n0s n0b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMMN0_1 n0d n0g n0s n0b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vn0d Z n0d 0
vn0g net35 n0g 0
vn0s sndA n0s 0
vn0b VNB n0b 0
XMMN1_0 sndA net39 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMMN1_1 sndA net39 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMMIN1 net39 TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI6 net35 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMP0_0 p0d p0g p0s p0b sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
XMMP0_1 p0d p0g p0s p0b sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
vp0d VPWR p0d 0
vp0g TE_B p0g 0
vp0s sndTEB p0s 0
vp0b VPB p0b 0
XMMP1_0 p1d p1g p1s p1b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMMP1_1 p1d p1g p1s p1b sky130_fd_pr__pfet_01v8 w=1 l=0.15
vp1d sndTEB p1d 0
vp1g net35 p1g 0
vp1s Z p1s 0
vp1b VPB p1b 0
XMMIP1 net39 TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMI5 net35 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends std_sensed

* INSTANCES
* TE_B high in each. Z gets the ramp of the project's capacitance deck: up at 50 ps, down at 1.55 ns, 100 ps each.
xlvt_high vdd vdd 0 0 vdd vdd z_lvt_high lvt_sensed
vz_lvt_high z_lvt_high 0 pwl(0 0 50p 0 150p 1.62 1.55n 1.62 1.65n 0)
xlvt_low 0 vdd 0 0 vdd vdd z_lvt_low lvt_sensed
vz_lvt_low z_lvt_low 0 pwl(0 0 50p 0 150p 1.62 1.55n 1.62 1.65n 0)
xstd_high vdd vdd 0 0 vdd vdd z_std_high std_sensed
vz_std_high z_std_high 0 pwl(0 0 50p 0 150p 1.62 1.55n 1.62 1.65n 0)
xstd_low 0 vdd 0 0 vdd vdd z_std_low std_sensed
vz_std_low z_std_low 0 pwl(0 0 50p 0 150p 1.62 1.55n 1.62 1.65n 0)
vdd vdd 0 1.62

.control
tran 1p 3.05n

* CHARGE INTO EACH TERMINAL WHILE Z RISES, OVER THE 1.62 V SWING (FF)
* The terminals: MMN0 d g s b (Z, net35, sndA, VNB), MMP1 s g d b (Z, net35, sndTEB, VPB)
* and MMP0 s g d b (sndTEB, TE_B, VPWR, VPB).
foreach cell lvt_high lvt_low std_high std_low
  meas tran q_rise integ i(vz_{$cell}) from=50p to=1.55n
  meas tran q_fall integ i(vz_{$cell}) from=1.55n to=3.05n
  let rise = -q_rise / 1.62e-15
  let fall = q_fall / 1.62e-15
  echo "$cell Z rise $&rise fall $&fall"
  foreach terminal n0d n0g n0s n0b p1s p1g p1d p1b p0s p0g p0d p0b
    meas tran q_terminal integ i(v.x{$cell}.v{$terminal}) from=50p to=1.55n
    let share = q_terminal / 1.62e-15
    echo "$cell $terminal $&share"
  end
end

* INTERNAL NODES AT EVERY TENTH OF Z'S RISE, THEN AT THE END OF ITS WINDOW
foreach at 50p 60p 70p 80p 90p 100p 110p 120p 130p 140p 150p 1.55n
  meas tran z find v(z_lvt_high) at=$at
  meas tran sndteb_lvt_high find v(xlvt_high.sndteb) at=$at
  meas tran snda_lvt_low find v(xlvt_low.snda) at=$at
  meas tran sndteb_std_high find v(xstd_high.sndteb) at=$at
  meas tran snda_std_low find v(xstd_low.snda) at=$at
  echo "at $at Z $&z sndTEB lvt A high $&sndteb_lvt_high std A high $&sndteb_std_high"
  echo "at $at Z $&z sndA lvt A low $&snda_lvt_low std A low $&snda_std_low"
end
meas tran net35 find v(xlvt_high.net35) at=1.55n
echo "at 1.55n net35 lvt A high $&net35"
echo ngspice-done
.endc
.end

* P2 stall, whole aqs_pd2nw_inv_1 in DC mode
*------------------------------------------------------------------------------
* stall_cell.sp        P2 reproduction on the whole cell
*------------------------------------------------------------------------------

* kit models, tt_025C_1v80
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 25
.param vdd=1.8


* aqs_pd2nw_inv_1 as first sized, kept fixed here so that the case does not follow
* later sizing
.subckt p2_cell A ACLKN ACLKP VGND VNB VPWR Y
XMP0 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 DP A ACLKP VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XD1  DP Y sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6
XD2  Y DN sky130_fd_pr__diode_pd2nw_05v5 area=0.16 perim=1.6
XMN  DN A ACLKN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* DC mode
VP   aclkp 0 {vdd}
VN   aclkn 0 0
VPWR vpwr  0 {vdd}
VGND vgnd  0 0
VA   a     0 pulse(0 {vdd} 1n 0.5n 0.5n 8n 20n)
X1   a aclkn aclkp vgnd vgnd vpwr y p2_cell
C1   y 0 2f

* The operating point of this cell fails with the kit's rs_int and falls back
* to ngspice's transient operating point, which no time-point budget bounds,
* so the run starts from zero with uic.
.control
set num_threads=1
stop after 10000
tran 20p 40n uic
let end_time = time[length(time)-1]
let points   = length(time)
let stalled  = end_time lt 40n
print end_time points stalled
if stalled eq 0
  meas tran y_max max v(y)
  meas tran y_min min v(y) from=5n
end
.endc
.end

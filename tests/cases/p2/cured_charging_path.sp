* P2 cure, the same charging path with rs_int = 0
*------------------------------------------------------------------------------
* cured_charging_path.sp   P2 reproduction with rs_int = 0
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

* charging path
.param diode_area=0.16 diode_perim=1.6
VP  aclkp 0 {vdd}
VA  a     0 pulse({vdd} 0 1n 0.5n 0.5n 8n 20n)
XMP dp a aclkp aclkp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XD1 dp y sky130_fd_pr__diode_pd2nw_05v5 area={diode_area} perim={diode_perim} rs_int=0

* output load
C1 y 0 2f
R1 y 0 10meg

* A healthy run takes about 1000 time points, so a budget of 5000 that ends
* short of 20 ns is a stall.
.control
set num_threads=1
stop after 5000
tran 20p 20n
let end_time = time[length(time)-1]
let points   = length(time)
let stalled  = end_time lt 20n
print end_time points stalled
if stalled eq 0
  meas tran y_9ns  find v(y) at=9n
  meas tran y_19ns find v(y) at=19n
end
.endc
.end

* mod_logic

.subckt mod_logic C1 C2N HOLD H L VDD VSS

* hold gate
xhold_inv HOLD VSS VSS VDD VDD HOLD_B sky130_fd_sc_hd__inv_1

* state decode
xdecode_high C2N C1 HOLD_B VSS VSS VDD VDD HIGH_RAW sky130_fd_sc_hd__and3b_1
xdecode_low C1 C2N HOLD_B VSS VSS VDD VDD LOW_RAW sky130_fd_sc_hd__and3b_1

* delay the high state
* Each inverter charges its MIM cap through a poly resistor, so the resistor, not the
* inverter, sets most of the stage delay and the spread over corners drops from 2.9x to
* 2.2x. Four stages keep the rising and falling edges on the same mix of stages.
xstage_high1 HIGH_RAW VSS VSS VDD VDD HIGH_DRIVE1 sky130_fd_sc_hd__inv_4
xres_high1 HIGH_DRIVE1 HIGH_DELAY1 VSS sky130_fd_pr__res_high_po w=0.35 l=80 ; 74 kohm, far above the inverter
xcap_high1 HIGH_DELAY1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; about 1 ns a stage at ff_cold, pulses under 4 ns stop there
xstage_high2 HIGH_DELAY1 VSS VSS VDD VDD HIGH_DRIVE2 sky130_fd_sc_hd__inv_4
xres_high2 HIGH_DRIVE2 HIGH_DELAY2 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcap_high2 HIGH_DELAY2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xstage_high3 HIGH_DELAY2 VSS VSS VDD VDD HIGH_DRIVE3 sky130_fd_sc_hd__inv_4
xres_high3 HIGH_DRIVE3 HIGH_DELAY3 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcap_high3 HIGH_DELAY3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xstage_high4 HIGH_DELAY3 VSS VSS VDD VDD HIGH_DRIVE4 sky130_fd_sc_hd__inv_4
xres_high4 HIGH_DRIVE4 HIGH_DELAYED VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcap_high4 HIGH_DELAYED VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4

* filter the high state
* The majority of the raw state, its delayed copy and H itself moves H only once the raw
* state and its copy agree, so both edges are delayed alike and a pulse shorter than the
* chain never reaches H.
xfilter_high HIGH_RAW HIGH_DELAYED H VSS VSS VDD VDD H sky130_fd_sc_hd__maj3_1

* delay the low state
xstage_low1 LOW_RAW VSS VSS VDD VDD LOW_DRIVE1 sky130_fd_sc_hd__inv_4
xres_low1 LOW_DRIVE1 LOW_DELAY1 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcap_low1 LOW_DELAY1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xstage_low2 LOW_DELAY1 VSS VSS VDD VDD LOW_DRIVE2 sky130_fd_sc_hd__inv_4
xres_low2 LOW_DRIVE2 LOW_DELAY2 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcap_low2 LOW_DELAY2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xstage_low3 LOW_DELAY2 VSS VSS VDD VDD LOW_DRIVE3 sky130_fd_sc_hd__inv_4
xres_low3 LOW_DRIVE3 LOW_DELAY3 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcap_low3 LOW_DELAY3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xstage_low4 LOW_DELAY3 VSS VSS VDD VDD LOW_DRIVE4 sky130_fd_sc_hd__inv_4
xres_low4 LOW_DRIVE4 LOW_DELAYED VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcap_low4 LOW_DELAYED VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4

* filter the low state
xfilter_low LOW_RAW LOW_DELAYED L VSS VSS VDD VDD L sky130_fd_sc_hd__maj3_1

* wire estimates
cw_high H VSS 5f
cw_low L VSS 5f

.ends mod_logic

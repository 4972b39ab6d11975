* mod_logic

.subckt mod_logic C1 C2N HOLD H L VDD VSS

* hold gate
xhold_inv HOLD VSS VSS VDD VDD HOLD_B sky130_fd_sc_hd__inv_1

* state decode
xdecode_high C2N C1 HOLD_B VSS VSS VDD VDD HIGH_RAW sky130_fd_sc_hd__and3b_1
xdecode_low C1 C2N HOLD_B VSS VSS VDD VDD LOW_RAW sky130_fd_sc_hd__and3b_1

* minimum-width filters
* A pulse reaches the output only once it has outlasted its own RC-delayed copy, so the
* comparators' race at each carrier zero crossing never toggles the bridge. Kit delay
* cells give only about 0.3 ns each, so a poly resistor and a MIM capacitor set the delay.
xdrive_high HIGH_RAW VSS VSS VDD VDD HIGH_DRIVE sky130_fd_sc_hd__buf_1
xres_high HIGH_DRIVE HIGH_RC VSS sky130_fd_pr__res_high_po w=0.35 l=44 ; 48 kohm: pulses under 4 ns stop at the fast corner
xcap_high HIGH_RC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 0.2 pF
xsense_high HIGH_RC VSS VSS VDD VDD HIGH_DELAYED sky130_fd_sc_hd__buf_1
xfilter_high HIGH_RAW HIGH_DELAYED VSS VSS VDD VDD H sky130_fd_sc_hd__and2_1

xdrive_low LOW_RAW VSS VSS VDD VDD LOW_DRIVE sky130_fd_sc_hd__buf_1
xres_low LOW_DRIVE LOW_RC VSS sky130_fd_pr__res_high_po w=0.35 l=44 ; matched to the high path
xcap_low LOW_RC VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsense_low LOW_RC VSS VSS VDD VDD LOW_DELAYED sky130_fd_sc_hd__buf_1
xfilter_low LOW_RAW LOW_DELAYED VSS VSS VDD VDD L sky130_fd_sc_hd__and2_1

* wire estimates
cw_high H VSS 5f
cw_low L VSS 5f

.ends mod_logic

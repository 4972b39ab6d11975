* ketlev bench fixture

.include package.spice

* fixture values
.param duty = 0.5
.param clock_period = 1u
.param clock_edge = 2n
.param release_time = 1u
.param vref_level = 1.2
.param vref_source = 1k
.param clock_source = 50
.param supply_source = 0.1
.param pvdd_source = 0.05
.param pvdd_decoupling = 10u
.param supply_decoupling = 100n
.param vdd_early = 1
.param supply_ramp = 0.2u
.param vdd_rise = 1
.param vdd_fall = 2
.param vdd_fall_time = 1u
.param vdda_fall = 2
.param vdda_return = 3

* supplies through their source impedance, decoupled at the pins
* Runs start with uic. PVDD and its decoupling are up at the start, as on a board where the bridge
* supply came first, and VDD and VDDA ramp from zero. VDD and VDDA then stay up unless a bench moves
* their rise and fall times into its run.
vpvdd pvdd_src 0 {pvdd}
rpvdd pvdd_src PVDD {pvdd_source}
cpvdd PVDD pvdd_esr {pvdd_decoupling}
rpvdd_esr pvdd_esr 0 0.01
vvdda vdda_src 0 pwl(0 0 {supply_ramp} {vdd} {vdda_fall} {vdd} {vdda_fall+1u} 0 {vdda_return} 0 {vdda_return+1u} {vdd})
rvdda vdda_src VDDA {supply_source}
cvdda VDDA 0 {supply_decoupling}
vvdd vdd_src 0 pwl(0 0 {supply_ramp} {vdd*vdd_early} {vdd_rise} {vdd*vdd_early} {vdd_rise+1u} {vdd} {vdd_fall} {vdd} {vdd_fall+vdd_fall_time} 0)
rvdd vdd_src VDD {supply_source}
cvdd VDD 0 {supply_decoupling}

* package of the 1.8 V pins, the board's ground at node 0
* The die nodes carry _DIE. These pins have the package's resistance alone (bench/package.spice).
* The bridge's pins, with their inductance, are in the harness.
xpkg_vdda VDDA_DIE VDDA package_signal_resistive
xpkg_vdd VDD_DIE VDD package_signal_resistive
xpkg_vss VSS_DIE 0 package_signal_resistive
xpkg_vref VREF_DIE VREF package_signal_resistive
xpkg_clk CLK_DIE CLK package_signal_resistive

* reference and clock
vvref vref_src 0 {vref_level}
rvref vref_src VREF {vref_source}
* Hold the clock at mid-rail while the supplies ramp, then start it a quarter period early, low,
* so the carrier begins centred, as it is after the 500 us that RST_N is held in use.
vclk clk_src clk_run pulse(0 {vdd} {clock_period/2} {clock_edge} {clock_edge} {duty*clock_period-clock_edge} {clock_period})
vclk_start clk_run 0 pwl(0 0 {supply_ramp} {vdd/2} {clock_period/4} {vdd/2} {clock_period/4+clock_edge} 0)
rclk clk_src CLK {clock_source}
vrst rst_src 0 pwl(0 0 {release_time} 0 {release_time+clock_edge} {vdd})
rrst rst_src RST_N {clock_source}

* search logic on the die, cosimulated from the RTL, with kit output buffers
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tc_search.vvp"]
alogic_in [TC_CMP RST_N CLK_DIE] [d_cmp d_rst_n d_clk] logic_in
asearch [d_cmp d_rst_n d_clk] [d_trim3 d_trim2 d_trim1 d_trim0 d_reset d_charge d_done d_hold] search_logic
alogic_out [d_trim3 d_trim2 d_trim1 d_trim0 d_reset d_charge d_done d_hold] [trim3_q trim2_q trim1_q trim0_q reset_q charge_q done_q hold_q] logic_out
xbuf_trim3 trim3_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE T3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE T2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE T1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE T0 sky130_fd_sc_hd__buf_2
xbuf_reset reset_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE TC_RESET sky130_fd_sc_hd__buf_2
xbuf_charge charge_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE TC_CHARGE sky130_fd_sc_hd__buf_2
xbuf_done done_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE DONE sky130_fd_sc_hd__buf_2
xbuf_hold hold_q VSS_DIE VSS_DIE VDD_DIE VDD_DIE HOLD sky130_fd_sc_hd__buf_2

* preset bridge supply
.ic v(PVDD)={pvdd}

* bridge commutation under a steady load current
.include ../../ip/level_shifter.spice
.include ../../ip/gate_driver.spice
.include ../../ip/power_stage.spice
.include ../../ip/pvcm_buffer.spice

* set the pulse share of each half period and the level it drives (1 for State 1, -1 for State 2)
.param share=0.55
.param polarity=1
.param half_period=500n
.param edge=1n

* feed the supplies through their source impedance
Vpvdd pvdd_source 0 {pvdd}
Rpvdd pvdd_source PVDD 0.05
Cpvdd PVDD pvdd_esr 10u
Rpvdd_esr pvdd_esr 0 0.01
Vvdd VDD 0 {vdd}

* drive H or L from 1.8 V logic, State 3 between the pulses
Vh h_source 0 PULSE(0 {polarity > 0 ? vdd : 0} 100n {edge} {edge} {share*half_period-edge} {half_period})
Vl l_source 0 PULSE(0 {polarity < 0 ? vdd : 0} 100n {edge} {edge} {share*half_period-edge} {half_period})
Rh h_source H 100
Rl l_source L 100

* shift the levels, crossed for the N leg
Xshift_p_up H UP_P VDD PVDD 0 0 level_shifter
Xshift_p_down L DOWN_P VDD PVDD 0 0 level_shifter
Xshift_n_up L UP_N VDD PVDD 0 0 level_shifter
Xshift_n_down H DOWN_N VDD PVDD 0 0 level_shifter

* build both legs
Xdrive_p UP_P DOWN_P GP_P GN_P GC_P PVDD 0 gate_driver
Xleg_p GP_P GN_P GC_P OUTP PVCM PVDD 0 power_stage
Xdrive_n UP_N DOWN_N GP_N GN_N GC_N PVDD 0 gate_driver
Xleg_n GP_N GN_N GC_N OUTN PVCM PVDD 0 power_stage

* hold the mid rail with its off-chip capacitor
Xmid PVCM PVDD 0 pvcm_buffer
Cpvcm PVCM pvcm_esr 1u
Rpvcm_esr pvcm_esr 0 0.05

* load with the speaker
Rspeaker OUTP speaker_mid 16
Lspeaker speaker_mid OUTN 30u

* set the measurement reference
Vref_supply ref_supply 0 {pvdd}

.control
set num_threads=1
save OUTP OUTN PVCM PVDD GP_P GP_N GN_P GN_N GC_P GC_N i(Lspeaker) i(Vpvdd) ref_supply
tran 20n 20u

* measure load current, supply and efficiency over the last 10 us
meas tran load_a avg i(Lspeaker) from=10u to=20u
meas tran supply_a avg i(Vpvdd) from=10u to=20u
let load_power = i(Lspeaker)*i(Lspeaker)*16
meas tran load_w avg load_power from=10u to=20u
meas tran pvdd_avg avg v(PVDD) from=10u to=20u
let load_ma = load_a*1e3
let supply_ma = -supply_a*1e3
let efficiency = 100*load_w/(-supply_a*pvdd_avg)
echo "load_ma = $&load_ma"
echo "supply_ma = $&supply_ma"
echo "efficiency_pct = $&efficiency"

* find the output excursions beyond the rails
meas tran outp_max max v(OUTP) from=10u to=20u
meas tran outp_min min v(OUTP) from=10u to=20u
meas tran outn_max max v(OUTN) from=10u to=20u
meas tran outn_min min v(OUTN) from=10u to=20u

* find the gate excursions beyond the rails, where driver junctions forward-bias
let gp_high = (v(GP_P)+v(GP_N)+abs(v(GP_P)-v(GP_N)))/2
let gc_high = (v(GC_P)+v(GC_N)+abs(v(GC_P)-v(GC_N)))/2
let gn_low = (v(GN_P)+v(GN_N)-abs(v(GN_P)-v(GN_N)))/2
meas tran gp_max max gp_high from=10u to=20u
meas tran gc_max max gc_high from=10u to=20u
meas tran gn_min min gn_low from=10u to=20u
let gp_above = gp_max-pvdd_avg
let gc_above = gc_max-pvdd_avg
echo "gp_above_pvdd_v = $&gp_above"
echo "gc_above_pvdd_v = $&gc_above"
echo "gn_below_pgnd_v = $&gn_min"

* measure the mid rail
* The peak-to-peak value includes sub-nanosecond spikes of the B gate charge through the ESR.
meas tran pvcm_avg avg v(PVCM) from=10u to=20u
meas tran pvcm_pp pp v(PVCM) from=10u to=20u
let pvcm_error = (pvcm_avg-pvdd_avg/2)*1e3
let pvcm_ripple = pvcm_pp*1e3
echo "pvcm_error_mv = $&pvcm_error"
echo "pvcm_ripple_mv = $&pvcm_ripple"

* time the last pulse in both legs (P leg high, N leg low)
* The windows open 10 ns before the last H edges of the default share and polarity.
* The A and B pair conducts once GC is a threshold below OUT or PVCM, whichever is higher.
let supply = ref_supply[0]
let on_p = v(ref_supply)-1
let on_n = v(ref_supply)*0+1
let high = v(ref_supply)*0.9
let low = v(ref_supply)*0.1
let on_c_p = (v(OUTP)+supply/2+abs(v(OUTP)-supply/2))/2-1
let on_c_n = (v(OUTN)+supply/2+abs(v(OUTN)-supply/2))/2-1
let pulse_on = 19.59e-6
let pulse_off = 19.865e-6
meas tran p_c_off when v(GC_P)=on_c_p rise=1 td=$&pulse_on
meas tran p_p_on when v(GP_P)=on_p fall=1 td=$&pulse_on
meas tran p_p_off when v(GP_P)=on_p rise=1 td=$&pulse_off
meas tran p_c_on when v(GC_P)=on_c_p fall=1 td=$&pulse_off
meas tran n_c_off when v(GC_N)=on_c_n rise=1 td=$&pulse_on
meas tran n_n_on when v(GN_N)=on_n rise=1 td=$&pulse_on
meas tran n_n_off when v(GN_N)=on_n fall=1 td=$&pulse_off
meas tran n_c_on when v(GC_N)=on_c_n fall=1 td=$&pulse_off
let dead_cp = (p_p_on-p_c_off)*1e9
let dead_pc = (p_c_on-p_p_off)*1e9
let dead_cn = (n_n_on-n_c_off)*1e9
let dead_nc = (n_c_on-n_n_off)*1e9
let match_on = abs(dead_cp-dead_cn)
let match_off = abs(dead_pc-dead_nc)
let dead_match = (match_on+match_off+abs(match_on-match_off))/2
echo "dead_cp_ns = $&dead_cp"
echo "dead_pc_ns = $&dead_pc"
echo "dead_cn_ns = $&dead_cn"
echo "dead_nc_ns = $&dead_nc"
echo "dead_match_ns = $&dead_match"

* measure the steepest OUT slope while each switch turns on
let slope_p = deriv(v(OUTP))*1e-9
let slope_n = deriv(v(OUTN))*1e-9
meas tran start_p when v(GP_P)=high fall=1 td=$&pulse_on
meas tran start_cp when v(GC_P)=high fall=1 td=$&pulse_off
meas tran start_n when v(GN_N)=low rise=1 td=$&pulse_on
meas tran start_cn when v(GC_N)=high fall=1 td=$&pulse_off
let end_p = start_p+6e-9
let end_cp = start_cp+6e-9
let end_n = start_n+6e-9
let end_cn = start_cn+6e-9
meas tran rate_p max slope_p from=$&start_p to=$&end_p
meas tran rate_cp max slope_p from=$&start_cp to=$&end_cp
meas tran rate_n min slope_n from=$&start_n to=$&end_n
meas tran rate_cn min slope_n from=$&start_cn to=$&end_cn
let r_n = -rate_n
let r_cn = -rate_cn
echo "out_rate_p_on_vns = $&rate_p"
echo "out_rate_c_up_vns = $&rate_cp"
echo "out_rate_n_on_vns = $&r_n"
echo "out_rate_c_down_vns = $&r_cn"

* report the simulator effort
let points = length(time)/20
echo "points_per_us = $&points"
rusage time tranpoints
.endc
.end

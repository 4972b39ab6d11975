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

.control
set num_threads=1
save OUTP OUTN PVCM PVDD GP_P GP_N GN_P GN_N GC_P GC_N i(Lspeaker) i(Vpvdd)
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

* report the simulator effort
let points = length(time)/20
echo "points_per_us = $&points"
rusage time tranpoints
.endc
.end

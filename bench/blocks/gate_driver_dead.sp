* gate driver dead times and edges under load current
.include ../../ip/level_shifter.spice
.include ../../ip/gate_driver.spice
.include ../../ip/power_stage.spice
.include ../../ip/pvcm_buffer.spice

* set the pulse share of each half period
.param share=0.55
.param half_period=500n
.param edge=1n

* feed the supplies through their source impedance
Vpvdd pvdd_source 0 {pvdd}
Rpvdd pvdd_source PVDD 0.05
Cpvdd PVDD pvdd_esr 10u
Rpvdd_esr pvdd_esr 0 0.01
Vvdd VDD 0 {vdd}

* drive six H pulses, then six L pulses that reverse the load current
Vh h_source 0 PULSE(0 {vdd} 100n {edge} {edge} {share*half_period-edge} {half_period} 6)
Vl l_source 0 PULSE(0 {vdd} 3100n {edge} {edge} {share*half_period-edge} {half_period} 6)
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

* set the measurement thresholds
Vref_p ref_p 0 {pvdd-1}
Vref_n ref_n 0 1
Vref_10 ref_10 0 {0.1*pvdd}
Vref_20 ref_20 0 {0.2*pvdd}
Vref_40 ref_40 0 {0.4*pvdd}
Vref_60 ref_60 0 {0.6*pvdd}
Vref_80 ref_80 0 {0.8*pvdd}
Vref_90 ref_90 0 {0.9*pvdd}

.control
set num_threads=1
save OUTP OUTN GP_P GN_P GC_P GP_N GN_N GC_N i(Lspeaker)
+ ref_p ref_n ref_10 ref_20 ref_40 ref_60 ref_80 ref_90
tran 1n 6.1u

* find the supply and the load current at the last pulse of each half
let supply = v(ref_p)[0]+1
meas tran load_h find i(Lspeaker) at=2.6u
meas tran load_l find i(Lspeaker) at=5.6u
let load_h_ma = load_h*1e3
let load_l_ma = load_l*1e3
echo "load_h_ma = $&load_h_ma"
echo "load_l_ma = $&load_l_ma"

* track where each A and B pair conducts
* The pair conducts once GC is a threshold below its higher end, which is OUT whenever OUT is
* above PVCM, so the C thresholds follow OUT there.
let middle = supply/2
let on_c_p = (v(OUTP)+middle+abs(v(OUTP)-middle))/2-1
let on_c_n = (v(OUTN)+middle+abs(v(OUTN)-middle))/2-1

* time the last H pulse (P leg high, N leg low)
meas tran p_c_off1 when v(GC_P)=on_c_p rise=1 td=2.59u
meas tran p_p_on when v(GP_P)=v(ref_p) fall=1 td=2.59u
meas tran p_p_off when v(GP_P)=v(ref_p) rise=1 td=2.865u
meas tran p_c_on1 when v(GC_P)=on_c_p fall=1 td=2.865u
meas tran n_c_off1 when v(GC_N)=on_c_n rise=1 td=2.59u
meas tran n_n_on when v(GN_N)=v(ref_n) rise=1 td=2.59u
meas tran n_n_off when v(GN_N)=v(ref_n) fall=1 td=2.865u
meas tran n_c_on1 when v(GC_N)=on_c_n fall=1 td=2.865u

* time the last L pulse (P leg low, N leg high)
meas tran p_c_off2 when v(GC_P)=on_c_p rise=1 td=5.59u
meas tran p_n_on when v(GN_P)=v(ref_n) rise=1 td=5.59u
meas tran p_n_off when v(GN_P)=v(ref_n) fall=1 td=5.865u
meas tran p_c_on2 when v(GC_P)=on_c_p fall=1 td=5.865u
meas tran n_c_off2 when v(GC_N)=on_c_n rise=1 td=5.59u
meas tran n_p_on when v(GP_N)=v(ref_p) fall=1 td=5.59u
meas tran n_p_off when v(GP_N)=v(ref_p) rise=1 td=5.865u
meas tran n_c_on2 when v(GC_N)=on_c_n fall=1 td=5.865u

* report the dead times of both legs
let dead_cp_p = (p_p_on-p_c_off1)*1e9
let dead_pc_p = (p_c_on1-p_p_off)*1e9
let dead_cn_p = (p_n_on-p_c_off2)*1e9
let dead_nc_p = (p_c_on2-p_n_off)*1e9
let dead_cp_n = (n_p_on-n_c_off2)*1e9
let dead_pc_n = (n_c_on2-n_p_off)*1e9
let dead_cn_n = (n_n_on-n_c_off1)*1e9
let dead_nc_n = (n_c_on1-n_n_off)*1e9
echo "dead_cp_p_ns = $&dead_cp_p"
echo "dead_pc_p_ns = $&dead_pc_p"
echo "dead_cn_p_ns = $&dead_cn_p"
echo "dead_nc_p_ns = $&dead_nc_p"
echo "dead_cp_n_ns = $&dead_cp_n"
echo "dead_pc_n_ns = $&dead_pc_n"
echo "dead_cn_n_ns = $&dead_cn_n"
echo "dead_nc_n_ns = $&dead_nc_n"

* compare the legs where they switch together
let match1 = abs(dead_cp_p-dead_cn_n)
let match2 = abs(dead_pc_p-dead_nc_n)
let match3 = abs(dead_cn_p-dead_cp_n)
let match4 = abs(dead_nc_p-dead_pc_n)
let match12 = (match1+match2+abs(match1-match2))/2
let match34 = (match3+match4+abs(match3-match4))/2
let dead_match = (match12+match34+abs(match12-match34))/2
echo "dead_match_ns = $&dead_match"

* measure the steepest OUT slope while each switch turns on
* Each window opens as the gate leaves its rail, so the slope set by the load current in the
* dead time is left out.
let slope_p = deriv(v(OUTP))*1e-9
let slope_n = deriv(v(OUTN))*1e-9
meas tran on_p1 when v(GP_P)=v(ref_90) fall=1 td=2.59u
meas tran on_c1 when v(GC_P)=v(ref_90) fall=1 td=2.865u
meas tran on_n1 when v(GN_N)=v(ref_10) rise=1 td=2.59u
meas tran on_c2 when v(GC_N)=v(ref_90) fall=1 td=2.865u
meas tran on_n2 when v(GN_P)=v(ref_10) rise=1 td=5.59u
meas tran on_c3 when v(GC_P)=v(ref_90) fall=1 td=5.865u
meas tran on_p2 when v(GP_N)=v(ref_90) fall=1 td=5.59u
meas tran on_c4 when v(GC_N)=v(ref_90) fall=1 td=5.865u
let end_p1 = on_p1+6e-9
let end_c1 = on_c1+6e-9
let end_n1 = on_n1+6e-9
let end_c2 = on_c2+6e-9
let end_n2 = on_n2+6e-9
let end_c3 = on_c3+6e-9
let end_p2 = on_p2+6e-9
let end_c4 = on_c4+6e-9
meas tran rate_p_on_p max slope_p from=$&on_p1 to=$&end_p1
meas tran rate_c_up_p max slope_p from=$&on_c1 to=$&end_c1
meas tran rate_n_on_n min slope_n from=$&on_n1 to=$&end_n1
meas tran rate_c_down_n min slope_n from=$&on_c2 to=$&end_c2
meas tran rate_n_on_p min slope_p from=$&on_n2 to=$&end_n2
meas tran rate_c_down_p min slope_p from=$&on_c3 to=$&end_c3
meas tran rate_p_on_n max slope_n from=$&on_p2 to=$&end_p2
meas tran rate_c_up_n max slope_n from=$&on_c4 to=$&end_c4
let r1 = rate_p_on_p
let r2 = rate_c_up_p
let r3 = -rate_n_on_p
let r4 = -rate_c_down_p
let r5 = rate_p_on_n
let r6 = rate_c_up_n
let r7 = -rate_n_on_n
let r8 = -rate_c_down_n
echo "out_rate_p_on_p_vns = $&r1"
echo "out_rate_c_up_p_vns = $&r2"
echo "out_rate_n_on_p_vns = $&r3"
echo "out_rate_c_down_p_vns = $&r4"
echo "out_rate_p_on_n_vns = $&r5"
echo "out_rate_c_up_n_vns = $&r6"
echo "out_rate_n_on_n_vns = $&r7"
echo "out_rate_c_down_n_vns = $&r8"

* measure the gate edges, 10 to 90 percent
meas tran gp_f1 when v(GP_P)=v(ref_90) fall=1 td=2.59u
meas tran gp_f2 when v(GP_P)=v(ref_10) fall=1 td=2.59u
meas tran gp_r1 when v(GP_P)=v(ref_10) rise=1 td=2.865u
meas tran gp_r2 when v(GP_P)=v(ref_90) rise=1 td=2.865u
meas tran gn_r1 when v(GN_N)=v(ref_10) rise=1 td=2.59u
meas tran gn_r2 when v(GN_N)=v(ref_90) rise=1 td=2.59u
meas tran gn_f1 when v(GN_N)=v(ref_90) fall=1 td=2.865u
meas tran gn_f2 when v(GN_N)=v(ref_10) fall=1 td=2.865u
meas tran gc_r1 when v(GC_P)=v(ref_10) rise=1 td=2.59u
meas tran gc_r2 when v(GC_P)=v(ref_90) rise=1 td=2.59u
meas tran gc_f1 when v(GC_P)=v(ref_90) fall=1 td=2.865u
meas tran gc_f2 when v(GC_P)=v(ref_10) fall=1 td=2.865u
meas tran gch_f1 when v(GC_N)=v(ref_90) fall=1 td=2.865u
meas tran gch_f2 when v(GC_N)=v(ref_10) fall=1 td=2.865u
let e1 = (gp_f2-gp_f1)*1e9
let e2 = (gp_r2-gp_r1)*1e9
let e3 = (gn_r2-gn_r1)*1e9
let e4 = (gn_f2-gn_f1)*1e9
let e5 = (gc_r2-gc_r1)*1e9
let e6 = (gc_f2-gc_f1)*1e9
let e7 = (gch_f2-gch_f1)*1e9
echo "gp_fall_ns = $&e1"
echo "gp_rise_ns = $&e2"
echo "gn_rise_ns = $&e3"
echo "gn_fall_ns = $&e4"
echo "gc_rise_ns = $&e5"
echo "gc_fall_ns = $&e6"
echo "gc_fall_high_ns = $&e7"

* find the gate excursions beyond the rails
meas tran gc_max max v(GC_N) from=2.5u to=6.1u
meas tran outn_max max v(OUTN) from=2.5u to=6.1u
let gc_above = gc_max-supply
echo "gc_above_pvdd_v = $&gc_above"
echo "outn_max_v = $&outn_max"
rusage time tranpoints
.endc
.end

* leg switching from 1.8 V inputs
.include ../../ip/level_shifter.spice
.include ../../ip/gate_driver.spice
.include ../../ip/power_stage.spice

* supplies
Vpvdd PVDD 0 {pvdd}
Vpvcm PVCM 0 {pvdd/2}
Vvdd VDD 0 {vdd}

* 1.8 V inputs through 100 ohm, 1 ns edges: mid, high, mid, low, mid
Vh h_source 0 PWL(0 0 100n 0 101n {vdd} 400n {vdd} 401n 0)
Vl l_source 0 PWL(0 0 700n 0 701n {vdd} 1000n {vdd} 1001n 0)
Rh h_source H 100
Rl l_source L 100

* leg with its load
Xshift_h H UP VDD PVDD 0 0 level_shifter
Xshift_l L DN VDD PVDD 0 0 level_shifter
Xdriver UP DN GP GN GC PVDD 0 gate_driver
Xstage GP GN GC OUT PVCM PVDD 0 power_stage
Lload OUT load 15u
Rload load PVCM 8

* measurement thresholds
Vref_p ref_p 0 {pvdd-1}
Vref_c ref_c 0 {pvdd/2-1}
Vref_n ref_n 0 1
Vref_lo ref_lo 0 {0.1*pvdd}
Vref_hi ref_hi 0 {0.9*pvdd}
Vref_mid ref_mid 0 {pvdd/2}
Vref_vdd ref_vdd 0 {vdd/2}

.control
set num_threads=1
option reltol=1e-4 method=gear
save GP GN GC OUT UP H L ref_vdd ref_p ref_c ref_n ref_lo ref_hi ref_mid
tran 1n 1300n

* dead times
meas tran t_c_off when v(GC)=v(ref_c) rise=1 td=90n
meas tran t_p_on when v(GP)=v(ref_p) fall=1 td=90n
meas tran t_p_off when v(GP)=v(ref_p) rise=1 td=390n
meas tran t_c_on when v(GC)=v(ref_c) fall=1 td=390n
meas tran t_c_off2 when v(GC)=v(ref_c) rise=1 td=690n
meas tran t_n_on when v(GN)=v(ref_n) rise=1 td=690n
meas tran t_n_off when v(GN)=v(ref_n) fall=1 td=990n
meas tran t_c_on2 when v(GC)=v(ref_c) fall=1 td=990n
let dead_cp = (t_p_on-t_c_off)*1e9
let dead_pc = (t_c_on-t_p_off)*1e9
let dead_cn = (t_n_on-t_c_off2)*1e9
let dead_nc = (t_c_on2-t_n_off)*1e9
echo "dead_cp_ns = $&dead_cp"
echo "dead_pc_ns = $&dead_pc"
echo "dead_cn_ns = $&dead_cn"
echo "dead_nc_ns = $&dead_nc"

* gate edges, 10 to 90 percent
meas tran gp_f1 when v(GP)=v(ref_hi) fall=1 td=90n
meas tran gp_f2 when v(GP)=v(ref_lo) fall=1 td=90n
meas tran gp_r1 when v(GP)=v(ref_lo) rise=1 td=390n
meas tran gp_r2 when v(GP)=v(ref_hi) rise=1 td=390n
meas tran gn_r1 when v(GN)=v(ref_lo) rise=1 td=690n
meas tran gn_r2 when v(GN)=v(ref_hi) rise=1 td=690n
meas tran gn_f1 when v(GN)=v(ref_hi) fall=1 td=990n
meas tran gn_f2 when v(GN)=v(ref_lo) fall=1 td=990n
meas tran gc_r1 when v(GC)=v(ref_lo) rise=1 td=90n
meas tran gc_r2 when v(GC)=v(ref_hi) rise=1 td=90n
meas tran gc_f1 when v(GC)=v(ref_hi) fall=1 td=390n
meas tran gc_f2 when v(GC)=v(ref_lo) fall=1 td=390n
let e1 = (gp_f2-gp_f1)*1e9
let e2 = (gp_r2-gp_r1)*1e9
let e3 = (gn_r2-gn_r1)*1e9
let e4 = (gn_f2-gn_f1)*1e9
let e5 = (gc_r2-gc_r1)*1e9
let e6 = (gc_f2-gc_f1)*1e9
echo "gp_fall_ns = $&e1"
echo "gp_rise_ns = $&e2"
echo "gn_rise_ns = $&e3"
echo "gn_fall_ns = $&e4"
echo "gc_rise_ns = $&e5"
echo "gc_fall_ns = $&e6"

* measure the steepest OUT slope while each switch turns on
* P and N turn on from mid with little load current, and A and B pull OUT back from a diode.
let slope = deriv(v(OUT))*1e-9
let end_p = gp_f1+6e-9
let end_c1 = gc_f1+6e-9
meas tran gn_on when v(GN)=v(ref_lo) rise=1 td=690n
meas tran gc_on2 when v(GC)=v(ref_hi) fall=1 td=990n
let end_n = gn_on+6e-9
let end_c2 = gc_on2+6e-9
meas tran rate_p max slope from=$&gp_f1 to=$&end_p
meas tran rate_c1 max slope from=$&gc_f1 to=$&end_c1
meas tran rate_n min slope from=$&gn_on to=$&end_n
meas tran rate_c2 max slope from=$&gc_on2 to=$&end_c2
let r_n = -rate_n
echo "out_rate_p_on_vns = $&rate_p"
echo "out_rate_c_up_vns = $&rate_c1"
echo "out_rate_n_on_vns = $&r_n"
echo "out_rate_c_up2_vns = $&rate_c2"

* delay from H to P on and from L to N on
meas tran t_h when v(H)=v(ref_vdd) rise=1 td=90n
meas tran t_l when v(L)=v(ref_vdd) rise=1 td=690n
let d_h = (t_p_on-t_h)*1e9
let d_l = (t_n_on-t_l)*1e9
echo "delay_h_to_p_ns = $&d_h"
echo "delay_l_to_n_ns = $&d_l"

.endc
.end

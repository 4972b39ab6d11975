* gate driver dead times and edges
.include ../../ip/gate_driver.spice
.include ../../ip/power_stage.spice

* supplies
Vpvdd PVDD 0 {pvdd}
Vpvcm PVCM 0 {pvdd/2}

* leg inputs: mid, high, mid, low, mid
Vup up_source 0 PWL(0 0 100n 0 101n {pvdd} 400n {pvdd} 401n 0)
Vdn dn_source 0 PWL(0 0 700n 0 701n {pvdd} 1000n {pvdd} 1001n 0)
Rup up_source UP 100
Rdn dn_source DN 100

* leg with its load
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

.control
set num_threads=1
option reltol=1e-4
save GP GN GC OUT v(Vpvdd#branch) ref_p ref_c ref_n ref_lo ref_hi ref_mid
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

.endc
.end

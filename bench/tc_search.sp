* ketlev tc_search: integrator time constants after the search

.include fixture.spice
.include ../ip/integ1.spice
.include ../ip/integ2.spice
.include ../ip/tc_replica.spice

* input steps
* tools/tau.py takes each slope from 0.5 to 1.7 us after its step, and holds Rin*C1 and R2*C2
* at code 6 to their design values, 1 us and 3.165 us.
.param step_time = 15u
.param step_input = 0.05
.param reverse_time = 16.75u
.param bridge_mid = 2.5

xbias VREF_DIE VCM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 VDDA_DIE VSS_DIE bias
xreplica VREF_DIE CLK_DIE TC_CHARGE TC_RESET T0 T1 T2 T3 TC_CMP IB9 VDDA_DIE VDD_DIE VSS_DIE tc_replica

* integrators on the searched code, each with its own input step up and then down
* The slopes are taken in both directions, so the amplifiers' offsets drop out of tau.
vstep_p step_p 0 pwl(0 0.9 {step_time} 0.9 {step_time+10n} {0.9+step_input} {reverse_time} {0.9+step_input} {reverse_time+10n} {0.9-step_input})
vstep_n step_n 0 pwl(0 0.9 {step_time} 0.9 {step_time+10n} {0.9-step_input} {reverse_time} {0.9-step_input} {reverse_time+10n} {0.9+step_input})
rsource_p step_p in_p 50
rsource_n step_n in_n 50
vbridge bridge 0 {bridge_mid}
rbridge_p bridge fb_p 1
rbridge_n bridge fb_n 1
xinteg1 in_p in_n fb_p fb_n integ1_p integ1_n VCM IB1 HOLD T0 T1 T2 T3 VDDA_DIE VDD_DIE VSS_DIE integ1
xinteg2 in_p in_n integ2_p integ2_n VCM IB2 HOLD T0 T1 T2 T3 VDDA_DIE VDD_DIE VSS_DIE integ2
* next-stage loads
cload1_p integ1_p VSS_DIE 100f
cload1_n integ1_n VSS_DIE 100f
cload2_p integ2_p VSS_DIE 200f
cload2_n integ2_n VSS_DIE 200f

.tran 20n 18.5u
.control
save v(hold) v(vdd_die) v(vss_die) v(t0) v(t1) v(t2) v(t3) v(integ1_p) v(integ1_n) v(integ2_p) v(integ2_n)
run
let trim = (8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0) - 15*v(vss_die))/(v(vdd_die) - v(vss_die))
meas tran code find trim at=15u
set wr_singlescale
set wr_vecnames
wrdata tc_search.txt v(hold) v(integ1_p) v(integ1_n) v(integ2_p) v(integ2_n)
.endc
.end

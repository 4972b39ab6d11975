* ketlev startup: supply ramp to settled mid-rail and loop-filter common modes

.include ../ip/integ1.spice

.param ramp = 10u
.param vref_level = 1.2

* supplies ramp together from zero
vpvdd pvdd_src 0 pwl(0 0 {ramp} {pvdd})
rpvdd pvdd_src PVDD 0.05
cpvdd PVDD 0 10u
vvdda vdda_src 0 pwl(0 0 {ramp} {vdd})
rvdda vdda_src VDDA 0.1
cvdda VDDA 0 100n
vvdd vdd_src 0 pwl(0 0 {ramp} {vdd})
rvdd vdd_src VDD 0.1
cvdd VDD 0 100n
vvref vref_src 0 pwl(0 0 {ramp} {vref_level})
rvref vref_src VREF 1k

* bias and first integrator, held in reset
xbias VREF VCM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 VDDA 0 bias
vhold hold 0 pwl(0 0 {ramp} {vdd})
vtrim trim 0 0
vcode code 0 pwl(0 0 {ramp} {vdd})
vinput input 0 pwl(0 0 {ramp} 0.9)
xinteg1 input input mid_p mid_n integ1_p integ1_n VCM IB1 hold trim code code trim VDDA VDD 0 integ1

* mid-rail buffer and both legs held at mid
xmid PVCM PVDD 0 pvcm_buffer
cpvcm PVCM pvcm_esr 1u
rpvcm_esr pvcm_esr 0 0.05
xdrive_p 0 0 gate_p_p gate_n_p gate_c_p PVDD 0 gate_driver
xleg_p gate_p_p gate_n_p gate_c_p mid_p PVCM PVDD 0 power_stage
xdrive_n 0 0 gate_p_n gate_n_n gate_c_n PVDD 0 gate_driver
xleg_n gate_p_n gate_n_n gate_c_n mid_n PVCM PVDD 0 power_stage
rspeaker mid_p speaker 16
lspeaker speaker mid_n 30u

.tran 20n 200u
.control
save v(pvcm) v(pvdd) v(vcm) v(integ1_p) v(integ1_n)
run
set wr_singlescale
set wr_vecnames
let integ1_cm = (v(integ1_p)+v(integ1_n))/2
wrdata startup.txt v(pvcm) v(pvdd) v(vcm) integ1_cm
.endc
.end

* power stage on resistance
.include ../../ip/power_stage.spice
.param iload=0.112

* supplies
Vpvdd PVDD 0 {pvdd}
Vpvcm PVCM 0 {pvdd/2}

* high: P on, load pulls 112 mA out of OUT
Xhigh 0 0 PVDD OUTH PVCM PVDD 0 power_stage
Ihigh OUTH 0 {iload}

* low: N on, load pushes 112 mA into OUT
Xlow PVDD PVDD PVDD OUTL PVCM PVDD 0 power_stage
Ilow 0 OUTL {iload}

* mid: A and B on, 112 mA each way
Xmid1 PVDD 0 0 OUTM1 PVCM PVDD 0 power_stage
Imid1 0 OUTM1 {iload}
Xmid2 PVDD 0 0 OUTM2 PVCM PVDD 0 power_stage
Imid2 OUTM2 0 {iload}

.control
set num_threads=1
op
let ron_p = (v(PVDD)-v(OUTH))/0.112
let ron_n = v(OUTL)/0.112
let ron_ab_in = (v(OUTM1)-v(PVCM))/0.112
let ron_ab_out = (v(PVCM)-v(OUTM2))/0.112
let iq_ua = -i(Vpvdd)*1e6 - 0.112e6
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "ron_ab_in_ohm = $&ron_ab_in"
echo "ron_ab_out_ohm = $&ron_ab_out"
.endc
.end

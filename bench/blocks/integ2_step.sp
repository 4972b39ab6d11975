* integ2 proportional step and slope
.include ../../ip/ota.spice
.include ../../ip/cap_bank.spice
.include ../../ip/integ2.spice

* supplies, bias and code 6
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VCM vcm 0 0.9
IB vdda ib 10u
VRST rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* 0.1 V differential step at 1.5 us
VINP inp 0 pwl(0 0.9 1.5u 0.9 1.502u 0.95)
VINN inn 0 pwl(0 0.9 1.5u 0.9 1.502u 0.85)
X2 inp inn outp outn vcm ib rst 0 vdd vdd 0 vdda vdd 0 integ2
RLP outp vcm 50k
RLN outn vcm 50k

.control
set num_threads=1
tran 5n 5u
let vod = v(outp) - v(outn)
meas tran vod_before find vod at=1.45u
meas tran vod_a find vod at=2u
meas tran vod_b find vod at=3u
let slope = (vod_a - vod_b)/1e-6
let r2c2_us = 0.1/slope*1e6
let rz_r2 = -(vod_a + slope*0.5e-6)/0.1
echo "integ2_r2c2_us = $&r2c2_us"
echo "integ2_rz_over_r2 = $&rz_r2"
meas tran idda avg i(VDDA) from=0.5u to=0.9u
.endc
.end

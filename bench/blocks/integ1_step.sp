* integ1 reset, slope and output swing
.include ../../ip/ota.spice
.include ../../ip/cap_bank.spice
.include ../../ip/integ1.spice

* supplies, bias and code 6
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VCM vcm 0 0.9
IB vdda ib 10u
VBR vbr 0 {pvdd/2}
VRST rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)

* 0.2 V differential input step at 1 us, then 0.6 V from 4 us to drive the outputs to their limits
VINP inp 0 pwl(0 0.9 1u 0.9 1.002u 1.0 4u 1.0 4.002u 1.2)
VINN inn 0 pwl(0 0.9 1u 0.9 1.002u 0.8 4u 0.8 4.002u 0.6)
X1 inp inn vbr vbr outp outn vcm ib rst 0 vdd vdd 0 vdda vdd 0 integ1
CWP outp 0 0.5p
CWN outn 0 0.5p

.control
set num_threads=1
tran 5n 8u
let vod = v(outp) - v(outn)
meas tran vod_reset find vod at=0.9u
meas tran vod_a find vod at=1.5u
meas tran vod_b find vod at=2.5u
let slope = (vod_a - vod_b)/1e-6
let tau_us = 0.2/slope*1e6
echo "integ1_tau_us = $&tau_us"

* virtual-ground error when one output reaches 0.55 V and the other 1.25 V
let verr = v(x1.sp) - v(x1.sn)
meas tran t_low when v(outp)=0.55 fall=1
meas tran t_high when v(outn)=1.25 rise=1
meas tran verr_low_v find verr at=t_low
meas tran verr_high_v find verr at=t_high
meas tran verr_mid_v find verr at=4.5u
meas tran idda avg i(VDDA) from=0.5u to=0.9u
.endc
.end

* carrier triangle amplitude, centre and frequency
.include ../../ip/carrier.spice
.param duty=0.5

* supplies and bias
Vdda VDDA 0 {vdd}
Vdd VDD 0 {vdd}
Vcm VCM 0 0.9
Iib1 VDDA IB1 10u
Iib2 VDDA IB2 10u
Iib3 VDDA IB3 10u
Iib4 VDDA IB4 10u
Iib7 VDDA_LOAD IB7 10u
Iib8 VDDA_LOAD IB8 10u

* clock, 2 ns edges
Vclk CLK 0 PULSE(0 {vdd} 0 2n 2n {duty*1u - 2n} 1u)

* trim code 6 from logic levels through 100 ohm
Vtrim_high TRIM_HIGH 0 {vdd}
Rt0 T0 0 100
Rt1 TRIM_HIGH T1 100
Rt2 TRIM_HIGH T2 100
Rt3 T3 0 100

Xcarrier CLK TRIP TRIN VCM IB1 IB2 IB3 IB4 T0 T1 T2 T3 VDDA VDD 0 carrier

* comparator summing networks as the load, err at rest, on their own supply
Vdda_load VDDA_LOAD 0 {vdd}
Verr ERR 0 0.9
Xhigh ERR ERR TRIP TRIN C1 IB7 VDDA_LOAD 0 comparator
Xlow ERR ERR TRIP TRIN C2N IB8 VDDA_LOAD 0 comparator

.control
set num_threads=1

* duty 50 %
tran 1n 40u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_late avg tri from=36u to=40u
meas tran mean_10us avg tri from=9u to=10u
meas tran peak find tri at=39.498u
meas tran trough find tri at=39.998u
meas tran spike_max max tri from=36u to=40u
meas tran spike_min min tri from=36u to=40u
meas tran t_first when tri=0 rise=1 from=30u
meas tran t_last when tri=0 rise=1 from=38u
meas tran i_supply avg i(vdda) from=36u to=40u
meas tran i_logic avg i(vdd) from=36u to=40u
let centre_mv = mean_late*1000
let centre_10us_mv = mean_10us*1000
let peak_to_peak_v = peak - trough
let edge_spike_mv = (spike_max - spike_min - peak_to_peak_v)*500
let frequency_mhz = 8/(t_last - t_first)/1e6
let supply_ua = -i_supply*1e6
let logic_ua = -i_logic*1e6
print centre_mv centre_10us_mv peak_to_peak_v edge_spike_mv frequency_mhz supply_ua logic_ua

* duty 45 %
alterparam duty=0.45
reset
tran 1n 40u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_45 avg tri from=36u to=40u
let centre_duty45_mv = mean_45*1000
print centre_duty45_mv

* duty 55 %
alterparam duty=0.55
reset
tran 1n 40u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_55 avg tri from=36u to=40u
let centre_duty55_mv = mean_55*1000
print centre_duty55_mv
.endc
.end

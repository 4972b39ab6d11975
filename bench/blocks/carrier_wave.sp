* carrier triangle amplitude, centre, turns and start-up
.include ../../ip/carrier.spice
.param duty=0.5
.param clock_start=0.5u
.param start_level=0.5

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
* As in the whole-driver fixture, CLK sits at start_level of VDD for the
* operating point, goes low a quarter period before clock_start, and rises
* there for the first time.
Vclk CLK CLK_RUN PULSE(0 {vdd} {clock_start} 2n 2n {duty*1u - 2n} 1u)
Vclk_start CLK_RUN 0 PWL(0 {start_level*vdd} {clock_start - 0.25u} {start_level*vdd} {clock_start - 0.248u} 0)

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
save v(trip) v(trin) i(vdda) i(vdd)

* duty 50 %, centred start
echo "carrier_wave: duty 50 %, centred start"
tran 1n 30.5u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_late avg tri from=26.5u to=30.5u
meas tran mean_10us avg tri from=9.5u to=10.5u
meas tran tri_max max tri from=28.5u to=30.5u
meas tran tri_min min tri from=28.5u to=30.5u
meas tran t_first when tri=0 rise=1 from=20u
meas tran t_last when tri=0 rise=1 from=28u
meas tran i_supply avg i(vdda) from=26.5u to=30.5u
meas tran i_logic avg i(vdd) from=26.5u to=30.5u

* measure turn overshoot
* Straight lines are fitted to the slopes either side of the peak at the
* falling edge (29 us) and the trough at the rising edge (29.5 us), and the
* excess beyond the corner they form is taken. The turn itself comes about
* 30 ns after the edge, which does not count.
meas tran peak_a find tri at=28.85u
meas tran peak_b find tri at=28.97u
meas tran peak_c find tri at=29.08u
meas tran peak_d find tri at=29.2u
let line_up = peak_a + (time - 28.85u)*(peak_b - peak_a)/0.12u
let line_down = peak_c + (time - 29.08u)*(peak_d - peak_c)/0.12u
let peak_excess = tri - (line_up + line_down - abs(line_up - line_down))/2
meas tran overshoot_peak max peak_excess from=28.97u to=29.08u
meas tran trough_a find tri at=29.35u
meas tran trough_b find tri at=29.47u
meas tran trough_c find tri at=29.58u
meas tran trough_d find tri at=29.7u
let line_down = trough_a + (time - 29.35u)*(trough_b - trough_a)/0.12u
let line_up = trough_c + (time - 29.58u)*(trough_d - trough_c)/0.12u
let trough_excess = (line_up + line_down + abs(line_up - line_down))/2 - tri
meas tran overshoot_trough max trough_excess from=29.47u to=29.58u

let centre_mv = mean_late*1000
let centre_10us_mv = mean_10us*1000
let peak_to_peak_v = tri_max - tri_min
let turn_overshoot_mv = max(overshoot_peak, overshoot_trough)*1000
let frequency_mhz = 8/(t_last - t_first)/1e6
let supply_ua = -i_supply*1e6
let logic_ua = -i_logic*1e6
print centre_mv centre_10us_mv peak_to_peak_v turn_overshoot_mv frequency_mhz supply_ua logic_ua

* duty 45 %
echo "carrier_wave: duty 45 %, centred start"
alterparam duty=0.45
reset
tran 1n 40.5u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_45 avg tri from=36.5u to=40.5u
let centre_duty45_mv = mean_45*1000
print centre_duty45_mv

* duty 55 %
echo "carrier_wave: duty 55 %, centred start"
alterparam duty=0.55
reset
tran 1n 40.5u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_55 avg tri from=36.5u to=40.5u
let centre_duty55_mv = mean_55*1000
print centre_duty55_mv

* start from a stopped clock
* CLK is low for the operating point and first rises at 1 us. The settling
* time is the end of the last period whose mean is outside the bound,
* counted from that edge.
echo "carrier_wave: duty 50 %, start from a stopped clock"
alterparam duty=0.5
alterparam start_level=0
alterparam clock_start=1u
reset
tran 1n 61u 0 2n
let tri = v(trip) - v(trin)
let period = 0
let outside_20mv = 0
let outside_5mv = 0
repeat 60
  let period_start = 1u + period*1u
  let period_end = period_start + 1u
  meas tran period_mean avg tri from=$&period_start to=$&period_end
  if abs(period_mean) > 0.02
    let outside_20mv = period + 1
  end
  if abs(period_mean) > 0.005
    let outside_5mv = period + 1
  end
  let period = period + 1
end
let settle_stopped_us = outside_20mv
let settle_stopped_5mv_us = outside_5mv
print settle_stopped_us settle_stopped_5mv_us
.endc
.end

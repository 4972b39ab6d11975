* carrier triangle amplitude, centre and turns
.include carrier_circuit.spice

.control
set num_threads=1
save v(trip) v(trin) v(pvdd) i(vdda_carrier) i(vdd) i(vpvdd)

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
meas tran i_supply avg i(vdda_carrier) from=26.5u to=30.5u
meas tran i_pvdd avg i(vpvdd) from=26.5u to=30.5u
meas tran pvdd_level avg v(pvdd) from=26.5u to=30.5u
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
let pvdd_ua = -i_pvdd*1e6
let amplitude_v = peak_to_peak_v/2
let amplitude_expected_v = pvdd_level/10
let amplitude_ratio = amplitude_v/amplitude_expected_v
print centre_mv centre_10us_mv peak_to_peak_v turn_overshoot_mv frequency_mhz supply_ua logic_ua pvdd_ua
print amplitude_v amplitude_expected_v amplitude_ratio
.endc
.end

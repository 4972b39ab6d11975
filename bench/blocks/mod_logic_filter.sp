* mod_logic minimum-width filter

* supplies
Vvdd VDD 0 {vdd}
Vpvdd PVDD 0 {pvdd}
Vhold HOLD 0 0

* comparator outputs through 100 ohm, 1 ns edges
* Pulses of 2, 3.5, 5, 9 and 20 ns at their 50 % points, first on C1, then on C2N.
Vc1 c1_source 0 PWL(0 0 20n 0 21n {vdd} 22n {vdd} 23n 0 60n 0 61n {vdd} 63.5n {vdd} 64.5n 0 100n 0 101n {vdd} 105n {vdd} 106n 0 140n 0 141n {vdd} 149n {vdd} 150n 0 200n 0 201n {vdd} 220n {vdd} 221n 0)
Rc1 c1_source C1 100
Vc2n c2n_source 0 PWL(0 0 300n 0 301n {vdd} 302n {vdd} 303n 0 340n 0 341n {vdd} 343.5n {vdd} 344.5n 0 380n 0 381n {vdd} 385n {vdd} 386n 0 420n 0 421n {vdd} 429n {vdd} 430n 0 480n 0 481n {vdd} 500n {vdd} 501n 0)
Rc2n c2n_source C2N 100

* filter and its four level shifters
xmodulate C1 C2N HOLD H L VDD 0 mod_logic
xshift_p_up H UP_P VDD PVDD 0 0 level_shifter
xshift_n_down H DOWN_N VDD PVDD 0 0 level_shifter
xshift_p_down L DOWN_P VDD PVDD 0 0 level_shifter
xshift_n_up L UP_N VDD PVDD 0 0 level_shifter
cload_p_up UP_P 0 75f ; gate_driver input estimate
cload_n_down DOWN_N 0 75f ; gate_driver input estimate
cload_p_down DOWN_P 0 75f ; gate_driver input estimate
cload_n_up UP_N 0 75f ; gate_driver input estimate

* measurement level
Vhalf ref_half 0 {vdd/2}

.control
set num_threads=1
option method=gear
save H L C1 C2N UP_P ref_half
tran 0.05n 560n
meas tran half find v(ref_half) at=1n
let level = 2*half

* peaks of the pulses that must be dropped
meas tran h_peak_2ns max v(H) from=20n to=58n
meas tran h_peak_3p5ns max v(H) from=60n to=98n
meas tran l_peak_2ns max v(L) from=300n to=338n
meas tran l_peak_3p5ns max v(L) from=340n to=378n
echo "h_peak_2ns_v = $&h_peak_2ns"
echo "h_peak_3p5ns_v = $&h_peak_3p5ns"
echo "l_peak_2ns_v = $&l_peak_2ns"
echo "l_peak_3p5ns_v = $&l_peak_3p5ns"

* widths of the passing pulses from their area
meas tran h_area_5ns integ v(H) from=100n to=138n
meas tran h_area_9ns integ v(H) from=140n to=195n
meas tran h_area_20ns integ v(H) from=200n to=280n
meas tran l_area_5ns integ v(L) from=380n to=418n
meas tran l_area_9ns integ v(L) from=420n to=475n
meas tran l_area_20ns integ v(L) from=480n to=560n
let h_width_5ns = h_area_5ns/level*1e9
let h_width_9ns = h_area_9ns/level*1e9
let h_width_20ns = h_area_20ns/level*1e9
let l_width_5ns = l_area_5ns/level*1e9
let l_width_9ns = l_area_9ns/level*1e9
let l_width_20ns = l_area_20ns/level*1e9
echo "h_width_5ns_ns = $&h_width_5ns"
echo "h_width_9ns_ns = $&h_width_9ns"
echo "h_width_20ns_ns = $&h_width_20ns"
echo "l_width_5ns_ns = $&l_width_5ns"
echo "l_width_9ns_ns = $&l_width_9ns"
echo "l_width_20ns_ns = $&l_width_20ns"
let error_20ns = h_width_20ns-20
echo "width_error_20ns_ns = $&error_20ns"

* filter delay of each output on the 20 ns pulses
meas tran c1_rise when v(C1)=$&half rise=1 td=199n
meas tran h_rise when v(H)=$&half rise=1 td=199n
meas tran c1_fall when v(C1)=$&half fall=1 td=199n
meas tran h_fall when v(H)=$&half fall=1 td=199n
meas tran c2n_rise when v(C2N)=$&half rise=1 td=479n
meas tran l_rise when v(L)=$&half rise=1 td=479n
meas tran c2n_fall when v(C2N)=$&half fall=1 td=479n
meas tran l_fall when v(L)=$&half fall=1 td=479n
let h_delay = (h_rise-c1_rise)*1e9
let l_delay = (l_rise-c2n_rise)*1e9
let h_delay_fall = (h_fall-c1_fall)*1e9
let l_delay_fall = (l_fall-c2n_fall)*1e9
let skew = (h_delay-l_delay)
let skew_fall = (h_delay_fall-l_delay_fall)
echo "h_delay_ns = $&h_delay"
echo "l_delay_ns = $&l_delay"
echo "h_delay_fall_ns = $&h_delay_fall"
echo "high_low_skew_ns = $&skew"
echo "high_low_skew_fall_ns = $&skew_fall"

* shifter input stays clean
meas tran up_p_peak_3p5ns max v(UP_P) from=60n to=98n
echo "up_p_peak_3p5ns_v = $&up_p_peak_3p5ns"
.endc
.end

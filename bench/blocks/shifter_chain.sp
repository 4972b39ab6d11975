* mod_logic, level shifters and bridge legs

* supplies
* VDD sags from 3.5 us to 0.4 V at 8.5 us. The comparator outputs are referred to VDDA,
* which stays up.
Vvdd VDD 0 PWL(0 {vdd} 3.5u {vdd} 8.5u 0.4)
Vvdda VDDA 0 {vdd}
Vpvdd pvdd_source 0 {pvdd}
Rpvdd pvdd_source PVDD 0.1
Vpvcm PVCM 0 {pvdd/2}

* comparator outputs through 100 ohm, 1 ns edges
* A burst of 40 ns and 200 ns states at 2 MHz, then State 1 held from 2.5 us through the sag.
Vc1_short c1_short 0 PULSE(0 {vdd} 0.5u 1n 1n 40n 500n 2)
Vc1_long c1_long 0 PULSE(0 {vdd} 1.5u 1n 1n 200n 500n 2)
Vc1_hold c1_hold 0 PULSE(0 {vdd} 2.5u 1n 1n 10u 20u 1)
Bc1 c1_drive 0 V = v(c1_short) + v(c1_long) + v(c1_hold)
Rc1 c1_drive C1 100
Vc2n_short c2n_short 0 PULSE(0 {vdd} 0.75u 1n 1n 40n 500n 2)
Vc2n_long c2n_long 0 PULSE(0 {vdd} 1.75u 1n 1n 200n 500n 2)
Bc2n c2n_drive 0 V = v(c2n_short) + v(c2n_long)
Rc2n c2n_drive C2N 100
Vhold HOLD 0 0
cw_c1 C1 0 10f ; wire estimate
cw_c2n C2N 0 10f ; wire estimate

* measurement levels
Vhalf ref_half 0 {vdd/2}
Vmid ref_mid 0 {pvdd/2}

* modulator logic
xmodulate C1 C2N HOLD H L VDD 0 mod_logic

* level shifters, each with its own PVDD ammeter
Vsense_p_up PVDD pvdd_p_up 0
Vsense_p_down PVDD pvdd_p_down 0
Vsense_n_up PVDD pvdd_n_up 0
Vsense_n_down PVDD pvdd_n_down 0
xshift_p_up H UP_P VDD pvdd_p_up 0 0 level_shifter
xshift_p_down L DOWN_P VDD pvdd_p_down 0 0 level_shifter
xshift_n_up L UP_N VDD pvdd_n_up 0 0 level_shifter
xshift_n_down H DOWN_N VDD pvdd_n_down 0 0 level_shifter

* bridge legs and speaker
xdrive_p UP_P DOWN_P GATE_P_P GATE_N_P GATE_C_P PVDD 0 gate_driver
xleg_p GATE_P_P GATE_N_P GATE_C_P OUTP PVCM PVDD 0 power_stage
xdrive_n UP_N DOWN_N GATE_P_N GATE_N_N GATE_C_N PVDD 0 gate_driver
xleg_n GATE_P_N GATE_N_N GATE_C_N OUTN PVCM PVDD 0 power_stage
Rload OUTP load 16
Lload load OUTN 30u

.control
set num_threads=1
option method=gear trtol=1
save H L UP_P DOWN_P UP_N DOWN_N VDD ref_half ref_mid
save xshift_p_up.set xshift_p_up.set_b xshift_p_up.vdd_absent
save v(Vsense_p_up#branch) v(Vsense_p_down#branch) v(Vsense_n_up#branch) v(Vsense_n_down#branch)
tran 0.5n 8.5u 0 2n
meas tran mid find v(ref_mid) at=10n
meas tran half find v(ref_half) at=10n

* shifter delays on the 200 ns states, 50 to 50 percent
meas tran h_rise when v(H)=$&half rise=1 td=1.45u
meas tran h_fall when v(H)=$&half fall=1 td=1.45u
meas tran up_p_rise when v(UP_P)=$&mid rise=1 td=1.45u
meas tran up_p_fall when v(UP_P)=$&mid fall=1 td=1.45u
meas tran down_n_rise when v(DOWN_N)=$&mid rise=1 td=1.45u
meas tran down_n_fall when v(DOWN_N)=$&mid fall=1 td=1.45u
meas tran l_rise when v(L)=$&half rise=1 td=1.7u
meas tran l_fall when v(L)=$&half fall=1 td=1.7u
meas tran down_p_rise when v(DOWN_P)=$&mid rise=1 td=1.7u
meas tran down_p_fall when v(DOWN_P)=$&mid fall=1 td=1.7u
meas tran up_n_rise when v(UP_N)=$&mid rise=1 td=1.7u
meas tran up_n_fall when v(UP_N)=$&mid fall=1 td=1.7u
let rise_p_up = (up_p_rise-h_rise)*1e9
let fall_p_up = (up_p_fall-h_fall)*1e9
let rise_n_down = (down_n_rise-h_rise)*1e9
let fall_n_down = (down_n_fall-h_fall)*1e9
let rise_p_down = (down_p_rise-l_rise)*1e9
let fall_p_down = (down_p_fall-l_fall)*1e9
let rise_n_up = (up_n_rise-l_rise)*1e9
let fall_n_up = (up_n_fall-l_fall)*1e9
compose delays values $&rise_p_up $&fall_p_up $&rise_n_down $&fall_n_down $&rise_p_down $&fall_p_down $&rise_n_up $&fall_n_up
let delay_max = vecmax(delays)
echo "delay_up_p_rise_ns = $&rise_p_up"
echo "delay_up_p_fall_ns = $&fall_p_up"
echo "delay_max_ns = $&delay_max"

* 40 ns states reach the outputs
meas tran up_p_short trig v(UP_P) val=$&mid rise=1 td=0.45u targ v(UP_P) val=$&mid fall=1 td=0.45u
meas tran up_n_short trig v(UP_N) val=$&mid rise=1 td=0.7u targ v(UP_N) val=$&mid fall=1 td=0.7u
let short_p = up_p_short*1e9
let short_n = up_n_short*1e9
echo "up_p_40ns_width_ns = $&short_p"
echo "up_n_40ns_width_ns = $&short_n"

* highest shifter outputs while their input is low
meas tran up_p_low1 max v(UP_P) from=0.6u to=1.0u
meas tran up_p_low2 max v(UP_P) from=1.1u to=1.5u
meas tran up_p_low3 max v(UP_P) from=1.75u to=2.0u
meas tran up_p_low4 max v(UP_P) from=2.25u to=2.5u
meas tran down_n_low1 max v(DOWN_N) from=0.6u to=1.0u
meas tran down_n_low2 max v(DOWN_N) from=2.25u to=2.5u
meas tran down_p_low1 max v(DOWN_P) from=0.85u to=1.25u
meas tran down_p_low2 max v(DOWN_P) from=2.5u to=3.5u
meas tran up_n_low1 max v(UP_N) from=0.85u to=1.25u
meas tran up_n_low2 max v(UP_N) from=2.5u to=3.5u
compose stuck_levels values $&up_p_low1 $&up_p_low2 $&up_p_low3 $&up_p_low4 $&down_n_low1 $&down_n_low2 $&down_p_low1 $&down_p_low2 $&up_n_low1 $&up_n_low2
let stuck = vecmax(stuck_levels)
echo "out_high_while_in_low_v = $&stuck"

* static PVDD current of each shifter, outputs low and then held high
meas tran i_p_up_low avg v(Vsense_p_up#branch) from=0.2u to=0.45u
meas tran i_p_down_low avg v(Vsense_p_down#branch) from=0.2u to=0.45u
meas tran i_n_up_low avg v(Vsense_n_up#branch) from=0.2u to=0.45u
meas tran i_n_down_low avg v(Vsense_n_down#branch) from=0.2u to=0.45u
meas tran i_p_up_high avg v(Vsense_p_up#branch) from=3.0u to=3.45u
meas tran i_n_down_high avg v(Vsense_n_down#branch) from=3.0u to=3.45u
compose currents values $&i_p_up_low $&i_p_down_low $&i_n_up_low $&i_n_down_low $&i_p_up_high $&i_n_down_high
let static_max = vecmax(currents)*1e6
echo "static_max_ua = $&static_max"

* VDD sag with State 1 held
* Once the detector trips it clears the latch, so XMset then fights the whole latch
* current. The VDD at which set_b rises is where the input pair stops flipping the latch.
meas tran t_trip when v(xshift_p_up.vdd_absent)=$&mid rise=1 td=3.5u
meas tran vdd_trip find v(VDD) at=$&t_trip
meas tran t_lost when v(xshift_p_up.set_b)=$&mid rise=1 td=3.5u
meas tran vdd_lost find v(VDD) at=$&t_lost
let trip_margin = (vdd_trip-vdd_lost)*1e3
echo "vdd_trip_v = $&vdd_trip"
echo "vdd_flip_lost_v = $&vdd_lost"
echo "trip_margin_mv = $&trip_margin"
let t_after = t_trip+50n
meas tran up_p_after max v(UP_P) from=$&t_after to=8.5u
echo "up_p_after_trip_v = $&up_p_after"
.endc
.end

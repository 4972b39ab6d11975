* comparator delay, offset and unpowered output
.include ../../ip/comparator.spice

* supplies
Vdda VDDA 0 {vdd}
Vddq VDDQ 0 {vdd}
Voff VOFF 0 0

* triangle, 1 V peak-to-peak differential at 2 V/us
Vtrip TRIP 0 PWL(0 0.65 1u 0.65 1.5u 1.15 2u 0.65 2.5u 1.15 3u 0.65)
Vtrin TRIN 0 PWL(0 1.15 1u 1.15 1.5u 0.65 2u 1.15 2.5u 0.65 3u 1.15)

* err near the peak and near the trough
Verrp_high ERRP_HIGH 0 1.125
Verrn_high ERRN_HIGH 0 0.675
Verrp_low ERRP_LOW 0 0.675
Verrn_low ERRN_LOW 0 1.125
Xhigh ERRP_HIGH ERRN_HIGH TRIP TRIN OUT_HIGH IB_HIGH VDDA 0 comparator
Xlow ERRP_LOW ERRN_LOW TRIP TRIN OUT_LOW IB_LOW VDDA 0 comparator
Iib_high VDDA IB_HIGH 10u
Iib_low VDDA IB_LOW 10u
Cl_high OUT_HIGH 0 10f
Cl_low OUT_LOW 0 10f

* slow err ramp across a fixed 0.45 V triangle for the trip points
Vtrip_dc TRIP_DC 0 1.125
Vtrin_dc TRIN_DC 0 0.675
Verrp_ramp ERRP_RAMP 0 PWL(0 1.11 1u 1.11 7u 1.14 13u 1.11)
Verrn_ramp ERRN_RAMP 0 PWL(0 0.69 1u 0.69 7u 0.66 13u 0.69)
Xramp ERRP_RAMP ERRN_RAMP TRIP_DC TRIN_DC OUT_RAMP IB_RAMP VDDQ 0 comparator
Iib_ramp VDDQ IB_RAMP 10u
Cl_ramp OUT_RAMP 0 10f

* VDDA absent, inputs asking for a high output
Xoff ERRP_HIGH ERRN_HIGH TRIN TRIP OUT_OFF IB_OFF VOFF 0 comparator
Rib_off IB_OFF 0 1meg
Cl_off OUT_OFF 0 10f

.control
set num_threads=1
tran 0.2n 13u
let half = v(vdda)[0]/2
meas tran t_fall_high when v(out_high)=half fall=1 from=1.3u
meas tran t_rise_high when v(out_high)=half rise=1 from=1.5u
meas tran t_fall_low when v(out_low)=half fall=1 from=1u
meas tran t_rise_low when v(out_low)=half rise=1 from=1.8u
meas tran t_trip_up when v(out_ramp)=half rise=1 from=1u
meas tran t_trip_down when v(out_ramp)=half fall=1 from=7u
meas tran i_quiet avg i(vddq) from=0.5u to=0.9u
meas tran out_off max v(out_off) from=0.5u to=3u

* report
let delay_fall_high_ns = (t_fall_high - 1.475u)*1e9
let delay_rise_high_ns = (t_rise_high - 1.525u)*1e9
let delay_fall_low_ns = (t_fall_low - 1.025u)*1e9
let delay_rise_low_ns = (t_rise_low - 1.975u)*1e9
let trip_up_mv = (0.42 + (t_trip_up - 1u)*0.06/6u - 0.45)*1000
let trip_down_mv = (0.48 - (t_trip_down - 7u)*0.06/6u - 0.45)*1000
let offset_mv = (trip_up_mv + trip_down_mv)/2
let hysteresis_mv = trip_up_mv - trip_down_mv
let supply_ua = -i_quiet*1e6 + 10
let out_unpowered_mv = out_off*1000
print delay_fall_high_ns delay_rise_high_ns delay_fall_low_ns delay_rise_low_ns
print trip_up_mv trip_down_mv offset_mv hysteresis_mv supply_ua out_unpowered_mv
.endc
.end

* level shifter delay, static current and VDD detector

* supplies, VDD absent until 1 us, ramped to 3 us, dropped at 7 us
Vpvdd PVDD 0 {pvdd}
Vshift PVDD_SHIFT 0 {pvdd}
Vvdd VDD 0 PWL(0 0 1u 0 3u {vdd} 7u {vdd} 7.1u 0)

* comparator outputs through 100 ohm, 1 ns edges
Vc1 c1_source 0 PWL(0 0 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0 5u 0 5.001u {vdd} 7u {vdd} 7.1u 0)
Rc1 c1_source C1 100
Vc2n c2n_source 0 0
Rc2n c2n_source C2N 100
Vhold HOLD 0 0

* modulator logic
xmodulate C1 C2N HOLD H L VDD 0 mod_logic

* shifters into a leg
Vpvcm PVCM 0 {pvdd/2}
Xshift_h H UP VDD PVDD_SHIFT 0 0 level_shifter
Xshift_l L DN VDD PVDD_SHIFT 0 0 level_shifter
Xdriver UP DN GP GN GC PVDD 0 gate_driver
Xstage GP GN GC OUT PVCM PVDD 0 power_stage
Lload OUT load 15u
Rload load PVCM 8 ; half of the 16 ohm speaker

* measurement thresholds
Vref_vdd ref_vdd 0 {vdd/2}
Vref_mid ref_mid 0 {pvdd/2}

.control
set num_threads=1
option reltol=1e-4 method=gear trtol=1
save H UP DN VDD ref_vdd ref_mid xshift_h.vdd_absent v(Vshift#branch)
tran 0.5n 8u 0 2n

* delays, 50 to 50 percent
meas tran t_in_rise when v(H)=v(ref_vdd) rise=1 td=3.9u
meas tran t_out_rise when v(UP)=v(ref_mid) rise=1 td=3.9u
meas tran t_in_fall when v(H)=v(ref_vdd) fall=1 td=4.4u
meas tran t_out_fall when v(UP)=v(ref_mid) fall=1 td=4.4u
let rise = (t_out_rise-t_in_rise)*1e9
let fall = (t_out_fall-t_in_fall)*1e9
echo "delay_rise_ns = $&rise"
echo "delay_fall_ns = $&fall"

* static current of both shifters, output low and high
meas tran i_low avg v(Vshift#branch) from=4.6u to=4.95u
meas tran i_high avg v(Vshift#branch) from=5.5u to=6.9u
let low = -i_low/2*1e6
let high = -i_high/2*1e6
echo "static_low_ua = $&low"
echo "static_high_ua = $&high"

* detector threshold on the VDD ramp
meas tran t_present when v(xshift_h.vdd_absent)=v(ref_mid) fall=1
meas tran vdd_trip find v(VDD) at=t_present
echo "vdd_trip_v = $&vdd_trip"

* outputs with VDD absent: at start, and after VDD drops with the latch set
meas tran up_start find v(UP) at=0.9u
meas tran up_dropped find v(UP) at=8u
echo "out_vdd_absent_start_v = $&up_start"
echo "out_vdd_dropped_v = $&up_dropped"
.endc
.end

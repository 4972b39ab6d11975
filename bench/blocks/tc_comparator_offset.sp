* tc_comparator offset after auto-zero
.include ../../ip/tc_comparator.spice

* supplies and bias
Vdda VDDA 0 {vdd}
Vdd VDD 0 {vdd}
Iib VDDA IB 10u

* clock and sequence
* RESET and CHARGE follow the rising clock edges by 0.5 ns, as from a flip-flop.
* The replica shorts X 50 ns later than RESET rises, as tc_replica does.
Vclk CLK 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Vreset RESET 0 PULSE(0 {vdd} 1.0015u 0.2n 0.2n 999.6n 2u)
Vshort SHORT 0 PULSE(0 {vdd} 1.0515u 0.2n 0.2n 949.6n 2u)
Vcharge CHARGE 0 PULSE(0 {vdd} 2.0015u 0.2n 0.2n 999.6n 2u)

* replica charge, 1 us from 1.2 V
.model swideal sw vt=0.9 vh=0 ron=1 roff=1e12
Vref VREF 0 1.2
Scharge VREF XR CHARGE 0 swideal
Rrep XR X 91k
Crep X 0 11p
Sreset X 0 SHORT 0 swideal

* threshold steps of 0.25 mV across the strobed X, one per cycle
Vthr THR_SRC 0 PWL(0 0.75600
+ 3.1u 0.75600 3.1001u 0.75625 5.1u 0.75625 5.1001u 0.75650 7.1u 0.75650 7.1001u 0.75675
+ 9.1u 0.75675 9.1001u 0.75700 11.1u 0.75700 11.1001u 0.75725 13.1u 0.75725 13.1001u 0.75750
+ 15.1u 0.75750 15.1001u 0.75775 17.1u 0.75775 17.1001u 0.75800 19.1u 0.75800 19.1001u 0.75825
+ 21.1u 0.75825 21.1001u 0.75850)
Rthr THR_SRC THR 140k

Xdut X THR CLK RESET OUT IB VDDA VDD 0 tc_comparator
Cl OUT 0 5f

.control
set num_threads=1
tran 0.2n 23.5u 0 0.2n
let cycle = 0
let highs = 0
let found_low = 0
let first_low = 0
let last_high = -1
let first_low_source = 0
let last_high_source = -1
let hold_failures = 0
repeat 11
  let t_strobe = 3.004u + 2u*cycle
  let t_read = t_strobe + 200n
  meas tran x_strobe find v(x) at=$&t_strobe
  meas tran thr_strobe find v(thr) at=$&t_strobe
  meas tran source_strobe find v(thr_src) at=$&t_strobe
  meas tran decision find v(out) at=$&t_read

  * check the decision still holds at the falling edge where it is sampled
  let t_sample = t_strobe + 495n
  meas tran decision_sampled find v(out) at=$&t_sample
  if abs(decision_sampled - decision) > v(vdd)[0]/2
    let hold_failures = hold_failures + 1
  end
  let margin_mv = (x_strobe - thr_strobe)*1000
  let source_margin_mv = (x_strobe - source_strobe)*1000
  if decision > v(vdd)[0]/2
    let highs = highs + 1
    let last_high = margin_mv
    let last_high_source = source_margin_mv
  else
    if found_low = 0
      let found_low = 1
      let first_low = margin_mv
      let first_low_source = source_margin_mv
    end
  end
  echo "cycle $&cycle margin $&margin_mv mV decision $&decision"
  let cycle = cycle + 1
end
let offset_mv = (last_high + first_low)/2
let offset_source_mv = (last_high_source + first_low_source)/2
let resolution_mv = abs(last_high - first_low)
meas tran i_avg avg i(vdda) from=12u to=22u
let supply_ua = -i_avg*1e6 + 10
print highs offset_mv offset_source_mv resolution_mv hold_failures supply_ua
.endc
.end

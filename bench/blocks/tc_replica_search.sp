* tc_replica four-step search
.include ../../ip/tc_replica.spice

* supplies, bias and references
Vdda VDDA 0 {vdd}
Vdd VDD 0 {vdd}
Iib VDDA IB 10u
Vref_search REF_SEARCH 0 1.2
Rref_search REF_SEARCH VREF_SEARCH 1k

* clock and one search step
* RESET and CHARGE follow the rising clock edges by 0.5 ns, as from a flip-flop.
Vclk CLK 0 PULSE(0 {vdd} 0 2n 2n 498n 1u)
Vreset RESET 0 PULSE(0 {vdd} 1.5n 0.2n 0.2n 999.6n 4u)
Vcharge CHARGE 0 PULSE(0 {vdd} 1.0015u 0.2n 0.2n 999.6n 4u)

* trim code through 100 ohm
Vt0 T0S 0 0
Vt1 T1S 0 0
Vt2 T2S 0 0
Vt3 T3S 0 0
Rt0 T0S T0 100
Rt1 T1S T1 100
Rt2 T2S T2 100
Rt3 T3S T3 100

* replica
Xsearch VREF_SEARCH CLK CHARGE RESET T0 T1 T2 T3 CMP IB VDDA VDD 0 tc_replica
Ccmp CMP 0 5f

.control
set num_threads=1
op
let logic_now = v(vdd)
set logic = "$&logic_now"
set code = 0
set step = 8

* search, one transient run per trial bit
* Vectors live in the plot of each run, so the search state is kept in
* shell variables.
repeat 4
  let trial = $code + $step
  set trial_code = "$&trial"
  let b3 = floor(trial/8)
  let b2 = floor((trial - 8*b3)/4)
  let b1 = floor((trial - 8*b3 - 4*b2)/2)
  let b0 = trial - 8*b3 - 4*b2 - 2*b1
  let l0 = b0*$logic
  let l1 = b1*$logic
  let l2 = b2*$logic
  let l3 = b3*$logic
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  tran 0.2n 2.1u 0 0.2n
  meas tran x_end find v(xsearch.x) at=2.004u
  meas tran thr_end find v(xsearch.thr) at=2.004u
  meas tran cmp_read find v(cmp) at=2.08u
  if cmp_read > $logic/2
    set code = $trial_code
  end
  echo "trial $trial_code x $&x_end threshold $&thr_end cmp $&cmp_read"
  let half_step = $step/2
  set step = "$&half_step"
end

* measure the time constant at the code found
* The charge lasts one clock period from the VREF pin voltage before it
* starts, so tau follows from X at its end.
let found = $code
let b3 = floor(found/8)
let b2 = floor((found - 8*b3)/4)
let b1 = floor((found - 8*b3 - 4*b2)/2)
let b0 = found - 8*b3 - 4*b2 - 2*b1
let l0 = b0*$logic
let l1 = b1*$logic
let l2 = b2*$logic
let l3 = b3*$logic
alter vt0 dc = $&l0
alter vt1 dc = $&l1
alter vt2 dc = $&l2
alter vt3 dc = $&l3
tran 0.2n 2.1u 0 0.2n
meas tran x_final find v(xsearch.x) at=2.004u
meas tran vref_pin find v(vref_search) at=0.9u
meas tran i_vref avg i(vref_search) from=0.3u to=0.9u
meas tran i_vref_peak min i(vref_search) from=1u to=2u
let tau_ns = -1000/ln(1 - x_final/vref_pin)
let tau_error_pct = (tau_ns/1000 - 1)*100
let code_found = $code
let vref_load_ua = -i_vref*1e6
let vref_peak_ua = -i_vref_peak*1e6
print code_found tau_ns tau_error_pct vref_load_ua vref_peak_ua
.endc
.end

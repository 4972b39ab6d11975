* mod_logic minimum-width filter

.include ../../ip/mod_logic.spice

vdd vdd 0 {vdd}
vhold hold 0 0
* pulses of 2, 3.5, 6 and 9 ns on C1 with C2N low
vc1 c1s 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0 30n 0 30.1n {vdd} 33.5n {vdd} 33.6n 0 50n 0 50.1n {vdd} 56n {vdd} 56.1n 0 70n 0 70.1n {vdd} 79n {vdd} 79.1n 0)
rc1 c1s c1 100
vc2 c2s 0 0
rc2 c2s c2n 100
xdut c1 c2n hold h l vdd 0 mod_logic
ch h 0 10f
cl l 0 10f

.tran 0.02n 100n
.meas tran peak_2ns max v(h) from=9n to=28n
.meas tran peak_3p5ns max v(h) from=29n to=48n
.meas tran peak_6ns max v(h) from=49n to=68n
.meas tran width_9ns trig v(h) val={vdd/2} td=69n rise=1 targ v(h) val={vdd/2} td=69n fall=1
.meas tran max_low max v(l)
.end

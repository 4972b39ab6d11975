* ketlev package: bond wires and lead frame of one pin, die side first
* Estimates from the plan's package table: each bond wire is about 1.5 mm of 25 um gold
* (1.5 nH, 80 mohm) and each pin's lead frame adds about 0.5 nH and 10 mohm. The bonds of a pin
* run in parallel.

* PVDD and PGND, three bonds each
.subckt package_power die pin
lbond die bond 1.0n ; estimate, 1.5 nH / 3 + 0.5 nH
rbond bond pin 37m ; estimate, 80 mohm / 3 + 10 mohm
.ends package_power

* OUTP and OUTN, two bonds each
.subckt package_output die pin
lbond die bond 1.25n ; estimate, 1.5 nH / 2 + 0.5 nH
rbond bond pin 50m ; estimate, 80 mohm / 2 + 10 mohm
.ends package_output

* PVCM, VDDA, VDD, VSS, VREF and CLK, one bond each
.subckt package_signal die pin
lbond die bond 2.0n ; estimate, 1.5 nH + 0.5 nH
rbond bond pin 90m ; estimate, 80 mohm + 10 mohm
.ends package_signal

* VDDA, VDD, VSS, VREF and CLK of the whole-driver fixture, resistance alone
* With the inductance of these pins and no decoupling of the 1.8 V rails on the die, a 24 us copy
* of tone_400mw at tt took 3.2 times the time points of the same run without it, and the sign-off
* would not finish in CI, so the whole-driver benches leave it out (signoff/pending).
* bridge_package keeps it on VDD and VSS.
.subckt package_signal_resistive die pin
rbond die pin 90m ; estimate, as package_signal
.ends package_signal_resistive

* ketlev whole-driver harness

.include fixture.spice
.include ../ip/integ1.spice
.include ../ip/integ2.spice
.include ../ip/carrier.spice
.include ../ip/tc_replica.spice
.include ../ip/ketlev.spice

* Keep trtol at 7 with the cosimulated logic, where ngspice would lower it to 1 for the whole
* circuit. The benches cap their step at 5 ns instead, with which the search finds the same codes.
.option xtrtol=7

* Restore ngspice's default abstol and chgtol, which the sign-off raises for the block benches.
* With a 1 nA and 0.1 fC floor one comparator could switch within a single 5 ns step while its
* twin did not, and the step overshoot at ss_cold read 35 % instead of 4 to 10 %.
.option abstol=1e-12 chgtol=1e-14

* harness values
.param audio_source = 50
.param audio_common = 0.9
.param speaker_resistance = 16
.param speaker_inductance = 30u
.param pvcm_capacitance = 1u
.param pvcm_esr = 0.05

* audio source, per side around the common mode, from audio_p and audio_n (set by each bench)
raudio_p audio_p INP {audio_source}
raudio_n audio_n INN {audio_source}

* speaker
rspeaker OUTP speaker_mid {speaker_resistance}
lspeaker speaker_mid OUTN {speaker_inductance}

* mid-rail capacitor
cpvcm PVCM pvcm_esr_node {pvcm_capacitance}
rpvcm_esr pvcm_esr_node 0 {pvcm_esr}

* package of the bridge pins (bench/package.spice)
xpkg_pvdd PVDD_DIE PVDD package_power
xpkg_pgnd PGND_DIE 0 package_power
xpkg_outp OUTP_DIE OUTP package_output
xpkg_outn OUTN_DIE OUTN package_output
xpkg_pvcm PVCM_DIE PVCM package_signal

xdut INP INN OUTP_DIE OUTN_DIE PVCM_DIE PVDD_DIE PGND_DIE VDDA_DIE VDD_DIE VSS_DIE VREF_DIE CLK_DIE HOLD T0 T1 T2 T3 TC_CHARGE TC_RESET TC_CMP ketlev

* preset mid-rail and the bridge gates in State 3
.ic v(PVCM)={pvdd/2} v(PVCM_DIE)={pvdd/2} v(PVDD_DIE)={pvdd}
.ic v(xdut.GATE_P_P)={pvdd} v(xdut.GATE_N_P)=0 v(xdut.GATE_C_P)=0
.ic v(xdut.GATE_P_N)={pvdd} v(xdut.GATE_N_N)=0 v(xdut.GATE_C_N)=0
* and the outputs, the wells of the common-mode pairs and the legs' decoupling at rest in State 3
.ic v(OUTP)={pvdd/2} v(OUTN)={pvdd/2} v(speaker_mid)={pvdd/2} v(OUTP_DIE)={pvdd/2} v(OUTN_DIE)={pvdd/2}
.ic v(xpkg_outp.bond)={pvdd/2} v(xpkg_outn.bond)={pvdd/2}
.ic v(xdut.xleg_p.out_die)={pvdd/2} v(xdut.xleg_n.out_die)={pvdd/2}
.ic v(xdut.xleg_p.MID)={pvdd/2} v(xdut.xleg_n.MID)={pvdd/2}
.ic v(xdut.xleg_p.pvdd_die)={pvdd} v(xdut.xleg_n.pvdd_die)={pvdd}
.ic v(xdut.xleg_p.mid_high)={pvdd} v(xdut.xleg_n.mid_high)={pvdd}

* ketlev whole-driver harness

.include fixture.spice
.include ../ip/integ1.spice
.include ../ip/integ2.spice
.include ../ip/carrier.spice
.include ../ip/tc_replica.spice
.include ../ip/ketlev.spice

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

xdut INP INN OUTP OUTN PVCM PVDD 0 VDDA VDD 0 VREF CLK HOLD T0 T1 T2 T3 TC_CHARGE TC_RESET TC_CMP ketlev

* PVCM buffer loop phase margin, at no load and at 20 mA sourced and sunk
.include ../ip/pvcm_buffer.spice
.include package.spice

* Method
* Each case opens the buffer's loop at its sensing input, the gate of the input pair, by
* Middlebrook's double injection: a series voltage source and then a shunt current source at the
* same point, which keeps the operating point. T = (Tv*Ti - 1)/(Tv + Ti + 2).
* The buffer drives its pin through the package (bench/package.spice) into the 1 uF capacitor
* with its series resistance, as in the whole-driver harness, and both legs sit at mid as in idle
* with the speaker between them. The load cases add 20 mA, the rating of pvcm_source and pvcm_sink, from
* the die's PVCM to PGND (the buffer sources it) or from PVDD into PVCM (the buffer sinks it).

.param esr = 0.05
.param load = 20m

Vpvdd PVDD 0 {pvdd}
Vvdd VDD 0 {vdd}
Vidle idle 0 0

* no load
Xbuffer0 pvcm0 sense0i PVDD 0 pvcm_buffer_core
VJ0 sense0i pvcm0 dc 0 ac 1
IJ0 0 sense0i dc 0 ac 0
Xpkg0 pvcm0 pin0 package_signal
Cext0 pin0 esr0 1u
Resr0 esr0 0 {esr}
Xshift0_p_up idle up0_p VDD PVDD 0 0 level_shifter
Xshift0_p_down idle down0_p VDD PVDD 0 0 level_shifter
Xshift0_n_up idle up0_n VDD PVDD 0 0 level_shifter
Xshift0_n_down idle down0_n VDD PVDD 0 0 level_shifter
Xdrive0_p up0_p down0_p gate0_p_p gate0_n_p gate0_c_p PVDD 0 gate_driver
Xleg0_p gate0_p_p gate0_n_p gate0_c_p out0_p pvcm0 PVDD 0 power_stage
Xdrive0_n up0_n down0_n gate0_p_n gate0_n_n gate0_c_n PVDD 0 gate_driver
Xleg0_n gate0_p_n gate0_n_n gate0_c_n out0_n pvcm0 PVDD 0 power_stage
Rspeaker0 out0_p speaker0 16
Lspeaker0 speaker0 out0_n 30u

* sourcing 20 mA
Xbuffer1 pvcm1 sense1i PVDD 0 pvcm_buffer_core
VJ1 sense1i pvcm1 dc 0 ac 1
IJ1 0 sense1i dc 0 ac 0
Xpkg1 pvcm1 pin1 package_signal
Cext1 pin1 esr1 1u
Resr1 esr1 0 {esr}
Iload1 pvcm1 0 {load}
Xshift1_p_up idle up1_p VDD PVDD 0 0 level_shifter
Xshift1_p_down idle down1_p VDD PVDD 0 0 level_shifter
Xshift1_n_up idle up1_n VDD PVDD 0 0 level_shifter
Xshift1_n_down idle down1_n VDD PVDD 0 0 level_shifter
Xdrive1_p up1_p down1_p gate1_p_p gate1_n_p gate1_c_p PVDD 0 gate_driver
Xleg1_p gate1_p_p gate1_n_p gate1_c_p out1_p pvcm1 PVDD 0 power_stage
Xdrive1_n up1_n down1_n gate1_p_n gate1_n_n gate1_c_n PVDD 0 gate_driver
Xleg1_n gate1_p_n gate1_n_n gate1_c_n out1_n pvcm1 PVDD 0 power_stage
Rspeaker1 out1_p speaker1 16
Lspeaker1 speaker1 out1_n 30u

* sinking 20 mA
Xbuffer2 pvcm2 sense2i PVDD 0 pvcm_buffer_core
VJ2 sense2i pvcm2 dc 0 ac 1
IJ2 0 sense2i dc 0 ac 0
Xpkg2 pvcm2 pin2 package_signal
Cext2 pin2 esr2 1u
Resr2 esr2 0 {esr}
Iload2 PVDD pvcm2 {load}
Xshift2_p_up idle up2_p VDD PVDD 0 0 level_shifter
Xshift2_p_down idle down2_p VDD PVDD 0 0 level_shifter
Xshift2_n_up idle up2_n VDD PVDD 0 0 level_shifter
Xshift2_n_down idle down2_n VDD PVDD 0 0 level_shifter
Xdrive2_p up2_p down2_p gate2_p_p gate2_n_p gate2_c_p PVDD 0 gate_driver
Xleg2_p gate2_p_p gate2_n_p gate2_c_p out2_p pvcm2 PVDD 0 power_stage
Xdrive2_n up2_n down2_n gate2_p_n gate2_n_n gate2_c_n PVDD 0 gate_driver
Xleg2_n gate2_p_n gate2_n_n gate2_c_n out2_n pvcm2 PVDD 0 power_stage
Rspeaker2 out2_p speaker2 16
Lspeaker2 speaker2 out2_n 30u

.control
set num_threads=1

* operating point
op
let shift0 = (v(pvcm0) - {pvdd}/2)*1e3
let shift1 = (v(pvcm1) - {pvdd}/2)*1e3
let shift2 = (v(pvcm2) - {pvdd}/2)*1e3
echo "pvcm_loop: PVCM from PVDD/2 at no load $&shift0 mV, sourcing $&shift1 mV, sinking $&shift2 mV"

* voltage injection
ac dec 40 1 100meg
let tv0 = -v(pvcm0)/v(sense0i)
let tv1 = -v(pvcm1)/v(sense1i)
let tv2 = -v(pvcm2)/v(sense2i)

* current injection
alter @vj0[acmag] = 0
alter @vj1[acmag] = 0
alter @vj2[acmag] = 0
alter @ij0[acmag] = 1
alter @ij1[acmag] = 1
alter @ij2[acmag] = 1
ac dec 40 1 100meg
let ti0 = i(vj0)/(1 - i(vj0))
let ti1 = i(vj1)/(1 - i(vj1))
let ti2 = i(vj2)/(1 - i(vj2))

* hand the ratios to tools/loopgain.py
let tv0 = ac1.tv0
let tv1 = ac1.tv1
let tv2 = ac1.tv2
set wr_singlescale
set wr_vecnames
wrdata pvcm_loop.txt tv0 ti0 tv1 ti1 tv2 ti2
.endc
.end

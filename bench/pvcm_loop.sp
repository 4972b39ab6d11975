* PVCM buffer loop phase margin
.include ../ip/pvcm_buffer.spice
.param esr=0.01

* supply and the off-chip capacitor with its ESR
Vpvdd PVDD 0 {pvdd}
Cext PVCM esr 1u
Resr esr 0 {esr}

* Middlebrook voltage injection at the output pin: the buffer senses its own pin, so the loop
* closes through the capacitor, and the return ratio is -v(PVCM)/v(PVCM_PIN).
Xbuffer PVCM_PIN PVDD 0 pvcm_buffer
Vinject PVCM PVCM_PIN DC 0 AC 1

* both legs held at mid as in idle, with the speaker between them
Vvdd VDD 0 {vdd}
Vidle idle 0 0
Xshift_p_up idle up_p VDD PVDD 0 0 level_shifter
Xshift_p_down idle down_p VDD PVDD 0 0 level_shifter
Xshift_n_up idle up_n VDD PVDD 0 0 level_shifter
Xshift_n_down idle down_n VDD PVDD 0 0 level_shifter
Xdrive_p up_p down_p gate_p_p gate_n_p gate_c_p PVDD 0 gate_driver
Xleg_p gate_p_p gate_n_p gate_c_p OUTP PVCM PVDD 0 power_stage
Xdrive_n up_n down_n gate_p_n gate_n_n gate_c_n PVDD 0 gate_driver
Xleg_n gate_p_n gate_n_n gate_c_n OUTN PVCM PVDD 0 power_stage
Rspeaker OUTP speaker 16
Lspeaker speaker OUTN 30u

.control
set num_threads=1
save PVCM PVCM_PIN
ac dec 40 1 100meg
let loop = -v(PVCM)/v(PVCM_PIN)
let loop_db = db(loop)
meas ac gain_dc find loop_db at=1
echo "dc_loop_gain_db = $&gain_dc"

* hand the loop to tools/loopgain.py
set wr_singlescale
set wr_vecnames
wrdata pvcm_loop.txt loop
.endc
.end

* ketlev tone_400mw: load power and output common mode at 20 kHz and 0.4 W

.include harness.spice
.include stress/tone_400mw_save.inc

* 0.894 V peak differential in gives 3.58 V peak out, 0.4 W in 16 ohm
.param tone_input = 0.447
vaudio_p audio_p 0 sin({audio_common} {tone_input} 20k)
vaudio_n audio_n 0 sin({audio_common} {-tone_input} 20k)

* The maximum step is set by the convergence run (bench/converge.py). The print step stays at
* 5 ns, which sets the first step, because a 1.25 ns one stalled the uic start.
.param max_step = 5n
.tran 5n 69u 0 {max_step} uic
.control
save v(outp) v(outn) v(inp) v(inn) v(hold) v(pvdd) i(lspeaker)
run
set wr_singlescale
set wr_vecnames
wrdata tone_400mw.txt v(outp) v(outn) v(inp) v(inn) v(hold) v(pvdd) i(lspeaker)

* largest gate voltage of the bridge's devices, once the supplies have ramped
let gate_window = time ge 1u
.include stress/tone_400mw_check.inc
echo "gate_max_v = $&gate_max"
echo "gate worst: $gate_worst"
.endc
.end

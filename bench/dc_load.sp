* ketlev dc_load: idle current and offset at zero input, then efficiency at a constant 0.4 W input

.include harness.spice

* 0.632 V differential in gives 2.53 V out, 0.4 W in 16 ohm
.param load_input = 0.316
.param load_time = 30u
vaudio_p audio_p 0 pwl(0 {audio_common} {load_time} {audio_common} {load_time+1u} {audio_common+load_input})
vaudio_n audio_n 0 pwl(0 {audio_common} {load_time} {audio_common} {load_time+1u} {audio_common-load_input})

* The maximum step is set by the convergence run (bench/converge.py). The print step stays at
* 5 ns, which sets the first step, because a 1.25 ns one stalled the uic start.
.param max_step = 5n
.tran 5n 46u 0 {max_step} uic
.control
save v(outp) v(outn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
run
set wr_singlescale
set wr_vecnames
wrdata dc_load.txt v(outp) v(outn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
.endc
.end

* ketlev tone_50mw: small-step overshoot, then the gain at 20 kHz and 50 mW

.include harness.spice

* 0.1 V differential step in, then a 0.316 V peak tone (1.26 V peak out, 50 mW in 16 ohm)
.param step_input = 0.05
.param step_time = 19u
.param tone_time = 25u
.param tone_input = 0.158
vstep_p audio_p tone_p pwl(0 {audio_common} {step_time} {audio_common} {step_time+20n} {audio_common+step_input} {tone_time} {audio_common+step_input} {tone_time+20n} {audio_common})
vtone_p tone_p 0 sin(0 {tone_input} 20k {tone_time})
vstep_n audio_n tone_n pwl(0 {audio_common} {step_time} {audio_common} {step_time+20n} {audio_common-step_input} {tone_time} {audio_common-step_input} {tone_time+20n} {audio_common})
vtone_n tone_n 0 sin(0 {-tone_input} 20k {tone_time})

* The maximum step is 1.25 ns: the small-step overshoot at ss_cold, PVDD 5.5 V read 31.8 % on a
* 5 ns step, 7.3 % on 2.5 ns and 8.6 % on 1.25 ns. The print step stays at 5 ns, which sets the
* first step, because a 1.25 ns one stalled the uic start.
.param max_step = 1.25n
.tran 5n 77u 0 {max_step} uic
.control
save v(outp) v(outn) v(inp) v(inn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
run
set wr_singlescale
set wr_vecnames
wrdata tone_50mw.txt v(outp) v(outn) v(inp) v(inn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
.endc
.end

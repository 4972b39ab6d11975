* ketlev dc_idle: idle current and offset at zero input, for the mismatch samples

.include harness.spice

* zero input
vaudio_p audio_p 0 {audio_common}
vaudio_n audio_n 0 {audio_common}

* The maximum step is set by the convergence run (bench/converge.py). The print step stays at
* 5 ns, which sets the first step, because a 1.25 ns one stalled the uic start.
.param max_step = 5n
.tran 5n 29u 0 {max_step} uic
.control
save v(outp) v(outn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
run
set wr_singlescale
set wr_vecnames
wrdata dc_idle.txt v(outp) v(outn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
.endc
.end

* ketlev overload: recovery from a 6 dB overdrive

.include harness.spice

* input steps
* A small input settles first, then 2 V differential (6 dB over full scale) clips the bridge
* for 5 us, and the release goes to a small input of the other sign.
.param small_input = 0.05
.param overdrive_input = 1.0
.param overdrive_time = 19u
.param release_time_input = 24u
vaudio_p audio_p 0 pwl(0 {audio_common+small_input} {overdrive_time} {audio_common+small_input} {overdrive_time+20n} {audio_common+overdrive_input} {release_time_input} {audio_common+overdrive_input} {release_time_input+20n} {audio_common-small_input})
vaudio_n audio_n 0 pwl(0 {audio_common-small_input} {overdrive_time} {audio_common-small_input} {overdrive_time+20n} {audio_common-overdrive_input} {release_time_input} {audio_common-overdrive_input} {release_time_input+20n} {audio_common+small_input})

* The maximum step is set by the convergence run (bench/converge.py). The print step stays at
* 5 ns, which sets the first step, because a 1.25 ns one stalled the uic start.
.param max_step = 5n
.tran 5n 40u 0 {max_step} uic
.control
save v(outp) v(outn) v(hold) v(xdut.xinteg1.sp) v(xdut.xinteg1.sn) v(xdut.xinteg2.sp) v(xdut.xinteg2.sn)
run
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(outp) v(outn) v(hold) v(xdut.xinteg1.sp) v(xdut.xinteg1.sn) v(xdut.xinteg2.sp) v(xdut.xinteg2.sn)
.endc
.end

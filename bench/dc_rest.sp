* ketlev dc_rest: bridge edges of the matched driver at zero input

.include harness.spice

* zero input
vaudio_p audio_p 0 {audio_common}
vaudio_n audio_n 0 {audio_common}

* At rest both comparators flip at every carrier zero crossing, a fraction of a nanosecond
* apart. With a 5 ns step one of them could switch a whole step before the other, and the filter
* passed that false pulse, so this bench takes a 1.25 ns step, four times below the filter's
* shortest delay. The print step stays at 5 ns, which sets the first step.
.param max_step = 1.25n
.tran 5n 29u 0 {max_step} uic
.control
save v(outp) v(outn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
run
set wr_singlescale
set wr_vecnames
wrdata dc_rest.txt v(outp) v(outn) v(hold) v(pvdd) v(vdda) v(vdd) i(vpvdd) i(vvdda) i(vvdd) i(lspeaker)
.endc
.end

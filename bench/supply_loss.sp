* ketlev supply_loss: the bridge stays in State 3 while VDD is late, VDDA is lost, or VDD sags

.include harness.spice

* supply sequence
* VDD comes 20 us after PVDD and the search runs. VDDA is lost from 44 to 54 us. The input then
* overdrives the loop so one leg stays high, and VDD sags slowly from 62 us, through 1.6 to 1.0 V
* at 0.09 V/us.
.param vdd_early = 0
.param vdd_rise = 20u
.param release_time = 22u
.param vdda_fall = 44u
.param vdda_return = 54u
.param vdd_fall = 62u
.param vdd_fall_time = 20u
.param input = 0.15
.param overdrive = 0.8
.param overdrive_time = 56u
vaudio_p audio_p 0 pwl(0 {audio_common+input} {overdrive_time} {audio_common+input} {overdrive_time+100n} {audio_common+overdrive})
vaudio_n audio_n 0 pwl(0 {audio_common-input} {overdrive_time} {audio_common-input} {overdrive_time+100n} {audio_common-overdrive})

* The maximum step is set by the convergence run (bench/converge.py). The print step stays at
* 5 ns, which sets the first step, because a 1.25 ns one stalled the uic start.
.param max_step = 5n
.tran 5n 76u 0 {max_step} uic
.meas tran hold_fall when v(hold)={vdd/2} fall=1
.meas tran running_mv avg par('1000*(v(outp)-v(outn))') from=40u to=44u
.meas tran vdd_late_mv avg par('1000*abs(v(outp)-v(outn))') from=5u to=20u
.meas tran vdda_loss_mv avg par('1000*abs(v(outp)-v(outn))') from=48u to=54u
.meas tran held_mv avg par('1000*(v(outp)-v(outn))') from=60u to=62u
.meas tran mid_vdd find v(vdd) when par('abs(v(outp)-v(outn))')=50m fall=last
.meas tran vdd_drop_mv avg par('1000*abs(v(outp)-v(outn))') from=72u to=76u
.end

* ketlev supply_loss: the bridge stays in State 3 while VDD is late, VDDA is lost, or VDD drops

.include harness.spice

* VDD comes 20 us after PVDD, the search runs, VDDA is lost from 44 to 54 us, then VDD drops at 58 us
.param vdd_early = 0
.param vdd_rise = 20u
.param release_time = 22u
.param vdda_fall = 44u
.param vdda_return = 54u
.param vdd_fall = 58u
.param input = 0.15
vaudio_p audio_p 0 {audio_common+input}
vaudio_n audio_n 0 {audio_common-input}

.tran 20n 66u
.meas tran hold_fall when v(hold)={vdd/2} fall=1
.meas tran running_mv avg par('1000*(v(outp)-v(outn))') from=40u to=44u
.meas tran vdd_late_mv avg par('1000*abs(v(outp)-v(outn))') from=5u to=20u
.meas tran vdda_loss_mv avg par('1000*abs(v(outp)-v(outn))') from=48u to=54u
.meas tran vdd_drop_mv avg par('1000*abs(v(outp)-v(outn))') from=61u to=66u
.end

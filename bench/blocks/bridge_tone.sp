* bridge driving a 20 kHz three-level pattern
.include ../../ip/level_shifter.spice
.include ../../ip/gate_driver.spice
.include ../../ip/power_stage.spice
.include ../../ip/pvcm_buffer.spice

* feed the supplies through their source impedance
Vpvdd pvdd_source 0 {pvdd}
Rpvdd pvdd_source PVDD 0.05
Cpvdd PVDD pvdd_esr 10u
Rpvdd_esr pvdd_esr 0 0.01
Vvdd VDD 0 {vdd}

* drive H and L from 1.8 V logic, one 20 kHz period of 0.4 W at 2 MHz, 1 ns edges
Vh h_source 0 PWL(
+ 0.0n 0 100.0n 0 101.0n {vdd} 112.3n {vdd} 113.3n 0 600.0n 0 601.0n {vdd} 636.7n {vdd} 637.7n 0
+ 1100.0n 0 1101.0n {vdd} 1161.0n {vdd} 1162.0n 0 1600.0n 0 1601.0n {vdd} 1685.1n {vdd} 1686.1n 0
+ 2100.0n 0 2101.0n {vdd} 2208.8n {vdd} 2209.8n 0 2600.0n 0 2601.0n {vdd} 2732.1n {vdd} 2733.1n 0
+ 3100.0n 0 3101.0n {vdd} 3254.9n {vdd} 3255.9n 0 3600.0n 0 3601.0n {vdd} 3777.1n {vdd} 3778.1n 0
+ 4100.0n 0 4101.0n {vdd} 4298.5n {vdd} 4299.5n 0 4600.0n 0 4601.0n {vdd} 4819.2n {vdd} 4820.2n 0
+ 5100.0n 0 5101.0n {vdd} 5339.0n {vdd} 5340.0n 0 5600.0n 0 5601.0n {vdd} 5857.9n {vdd} 5858.9n 0
+ 6100.0n 0 6101.0n {vdd} 6375.8n {vdd} 6376.8n 0 6600.0n 0 6601.0n {vdd} 6892.5n {vdd} 6893.5n 0
+ 7100.0n 0 7101.0n {vdd} 7408.2n {vdd} 7409.2n 0 7600.0n 0 7601.0n {vdd} 7922.6n {vdd} 7923.6n 0
+ 8100.0n 0 8101.0n {vdd} 8435.7n {vdd} 8436.7n 0 8600.0n 0 8601.0n {vdd} 8947.5n {vdd} 8948.5n 0
+ 9100.0n 0 9101.0n {vdd} 9457.9n {vdd} 9458.9n 0 9600.0n 0 9601.0n {vdd} 9966.9n {vdd} 9967.9n 0
+ 10100.0n 0 10101.0n {vdd} 10474.5n {vdd} 10475.5n 0 10600.0n 0 10601.0n {vdd} 10980.6n {vdd}
+ 10981.6n 0 11100.0n 0 11101.0n {vdd} 11485.2n {vdd} 11486.2n 0 11600.0n 0 11601.0n {vdd}
+ 11988.3n {vdd} 11989.3n 0 12100.0n 0 12101.0n {vdd} 12489.8n {vdd} 12490.8n 0 12600.0n 0
+ 12601.0n {vdd} 12989.8n {vdd} 12990.8n 0 13100.0n 0 13101.0n {vdd} 13488.3n {vdd} 13489.3n 0
+ 13600.0n 0 13601.0n {vdd} 13985.2n {vdd} 13986.2n 0 14100.0n 0 14101.0n {vdd} 14480.6n {vdd}
+ 14481.6n 0 14600.0n 0 14601.0n {vdd} 14974.5n {vdd} 14975.5n 0 15100.0n 0 15101.0n {vdd}
+ 15466.9n {vdd} 15467.9n 0 15600.0n 0 15601.0n {vdd} 15957.9n {vdd} 15958.9n 0 16100.0n 0
+ 16101.0n {vdd} 16447.5n {vdd} 16448.5n 0 16600.0n 0 16601.0n {vdd} 16935.7n {vdd} 16936.7n 0
+ 17100.0n 0 17101.0n {vdd} 17422.6n {vdd} 17423.6n 0 17600.0n 0 17601.0n {vdd} 17908.2n {vdd}
+ 17909.2n 0 18100.0n 0 18101.0n {vdd} 18392.5n {vdd} 18393.5n 0 18600.0n 0 18601.0n {vdd}
+ 18875.8n {vdd} 18876.8n 0 19100.0n 0 19101.0n {vdd} 19357.9n {vdd} 19358.9n 0 19600.0n 0
+ 19601.0n {vdd} 19839.0n {vdd} 19840.0n 0 20100.0n 0 20101.0n {vdd} 20319.2n {vdd} 20320.2n 0
+ 20600.0n 0 20601.0n {vdd} 20798.5n {vdd} 20799.5n 0 21100.0n 0 21101.0n {vdd} 21277.1n {vdd}
+ 21278.1n 0 21600.0n 0 21601.0n {vdd} 21754.9n {vdd} 21755.9n 0 22100.0n 0 22101.0n {vdd}
+ 22232.1n {vdd} 22233.1n 0 22600.0n 0 22601.0n {vdd} 22708.8n {vdd} 22709.8n 0 23100.0n 0
+ 23101.0n {vdd} 23185.1n {vdd} 23186.1n 0 23600.0n 0 23601.0n {vdd} 23661.0n {vdd} 23662.0n 0
+ 24100.0n 0 24101.0n {vdd} 24136.7n {vdd} 24137.7n 0 24600.0n 0 24601.0n {vdd} 24612.3n {vdd}
+ 24613.3n 0)
Vl l_source 0 PWL(
+ 0.0n 0 25100.0n 0 25101.0n {vdd} 25112.3n {vdd} 25113.3n 0 25600.0n 0 25601.0n {vdd}
+ 25636.7n {vdd} 25637.7n 0 26100.0n 0 26101.0n {vdd} 26161.0n {vdd} 26162.0n 0 26600.0n 0
+ 26601.0n {vdd} 26685.1n {vdd} 26686.1n 0 27100.0n 0 27101.0n {vdd} 27208.8n {vdd} 27209.8n 0
+ 27600.0n 0 27601.0n {vdd} 27732.1n {vdd} 27733.1n 0 28100.0n 0 28101.0n {vdd} 28254.9n {vdd}
+ 28255.9n 0 28600.0n 0 28601.0n {vdd} 28777.1n {vdd} 28778.1n 0 29100.0n 0 29101.0n {vdd}
+ 29298.5n {vdd} 29299.5n 0 29600.0n 0 29601.0n {vdd} 29819.2n {vdd} 29820.2n 0 30100.0n 0
+ 30101.0n {vdd} 30339.0n {vdd} 30340.0n 0 30600.0n 0 30601.0n {vdd} 30857.9n {vdd} 30858.9n 0
+ 31100.0n 0 31101.0n {vdd} 31375.8n {vdd} 31376.8n 0 31600.0n 0 31601.0n {vdd} 31892.5n {vdd}
+ 31893.5n 0 32100.0n 0 32101.0n {vdd} 32408.2n {vdd} 32409.2n 0 32600.0n 0 32601.0n {vdd}
+ 32922.6n {vdd} 32923.6n 0 33100.0n 0 33101.0n {vdd} 33435.7n {vdd} 33436.7n 0 33600.0n 0
+ 33601.0n {vdd} 33947.5n {vdd} 33948.5n 0 34100.0n 0 34101.0n {vdd} 34457.9n {vdd} 34458.9n 0
+ 34600.0n 0 34601.0n {vdd} 34966.9n {vdd} 34967.9n 0 35100.0n 0 35101.0n {vdd} 35474.5n {vdd}
+ 35475.5n 0 35600.0n 0 35601.0n {vdd} 35980.6n {vdd} 35981.6n 0 36100.0n 0 36101.0n {vdd}
+ 36485.2n {vdd} 36486.2n 0 36600.0n 0 36601.0n {vdd} 36988.3n {vdd} 36989.3n 0 37100.0n 0
+ 37101.0n {vdd} 37489.8n {vdd} 37490.8n 0 37600.0n 0 37601.0n {vdd} 37989.8n {vdd} 37990.8n 0
+ 38100.0n 0 38101.0n {vdd} 38488.3n {vdd} 38489.3n 0 38600.0n 0 38601.0n {vdd} 38985.2n {vdd}
+ 38986.2n 0 39100.0n 0 39101.0n {vdd} 39480.6n {vdd} 39481.6n 0 39600.0n 0 39601.0n {vdd}
+ 39974.5n {vdd} 39975.5n 0 40100.0n 0 40101.0n {vdd} 40466.9n {vdd} 40467.9n 0 40600.0n 0
+ 40601.0n {vdd} 40957.9n {vdd} 40958.9n 0 41100.0n 0 41101.0n {vdd} 41447.5n {vdd} 41448.5n 0
+ 41600.0n 0 41601.0n {vdd} 41935.7n {vdd} 41936.7n 0 42100.0n 0 42101.0n {vdd} 42422.6n {vdd}
+ 42423.6n 0 42600.0n 0 42601.0n {vdd} 42908.2n {vdd} 42909.2n 0 43100.0n 0 43101.0n {vdd}
+ 43392.5n {vdd} 43393.5n 0 43600.0n 0 43601.0n {vdd} 43875.8n {vdd} 43876.8n 0 44100.0n 0
+ 44101.0n {vdd} 44357.9n {vdd} 44358.9n 0 44600.0n 0 44601.0n {vdd} 44839.0n {vdd} 44840.0n 0
+ 45100.0n 0 45101.0n {vdd} 45319.2n {vdd} 45320.2n 0 45600.0n 0 45601.0n {vdd} 45798.5n {vdd}
+ 45799.5n 0 46100.0n 0 46101.0n {vdd} 46277.1n {vdd} 46278.1n 0 46600.0n 0 46601.0n {vdd}
+ 46754.9n {vdd} 46755.9n 0 47100.0n 0 47101.0n {vdd} 47232.1n {vdd} 47233.1n 0 47600.0n 0
+ 47601.0n {vdd} 47708.8n {vdd} 47709.8n 0 48100.0n 0 48101.0n {vdd} 48185.1n {vdd} 48186.1n 0
+ 48600.0n 0 48601.0n {vdd} 48661.0n {vdd} 48662.0n 0 49100.0n 0 49101.0n {vdd} 49136.7n {vdd}
+ 49137.7n 0 49600.0n 0 49601.0n {vdd} 49612.3n {vdd} 49613.3n 0)
Rh h_source H 100
Rl l_source L 100

* shift the levels, crossed for the N leg
Xshift_p_up H UP_P VDD PVDD 0 0 level_shifter
Xshift_p_down L DOWN_P VDD PVDD 0 0 level_shifter
Xshift_n_up L UP_N VDD PVDD 0 0 level_shifter
Xshift_n_down H DOWN_N VDD PVDD 0 0 level_shifter

* build both legs
Xdrive_p UP_P DOWN_P GP_P GN_P GC_P PVDD 0 gate_driver
Xleg_p GP_P GN_P GC_P OUTP PVCM PVDD 0 power_stage
Xdrive_n UP_N DOWN_N GP_N GN_N GC_N PVDD 0 gate_driver
Xleg_n GP_N GN_N GC_N OUTN PVCM PVDD 0 power_stage

* hold the mid rail with its off-chip capacitor
Xmid PVCM PVDD 0 pvcm_buffer
Cpvcm PVCM pvcm_esr 1u
Rpvcm_esr pvcm_esr 0 0.05

* load with the speaker
Rspeaker OUTP speaker_mid 16
Lspeaker speaker_mid OUTN 30u

.control
set num_threads=1
save OUTP OUTN PVCM PVDD i(Lspeaker) i(Vpvdd)
tran 20n 50.1u

* measure load power, supply and efficiency over the period
meas tran supply_a avg i(Vpvdd) from=0.1u to=50.1u
meas tran pvdd_avg avg v(PVDD) from=0.1u to=50.1u
let load_power = i(Lspeaker)*i(Lspeaker)*16
meas tran load_w avg load_power from=0.1u to=50.1u
meas tran peak_a max i(Lspeaker) from=0.1u to=50.1u
meas tran trough_a min i(Lspeaker) from=0.1u to=50.1u
let supply_ma = -supply_a*1e3
let efficiency = 100*load_w/(-supply_a*pvdd_avg)
let peak_ma = peak_a*1e3
let trough_ma = trough_a*1e3
echo "supply_ma = $&supply_ma"
echo "efficiency_pct = $&efficiency"
echo "peak_ma = $&peak_ma"
echo "trough_ma = $&trough_ma"

* find the output excursions beyond the rails
meas tran outp_max max v(OUTP) from=0.1u to=50.1u
meas tran outp_min min v(OUTP) from=0.1u to=50.1u
meas tran outn_max max v(OUTN) from=0.1u to=50.1u
meas tran outn_min min v(OUTN) from=0.1u to=50.1u

* measure the mid rail
* The peak-to-peak value includes sub-nanosecond spikes of the B gate charge through the ESR.
meas tran pvcm_avg avg v(PVCM) from=0.1u to=50.1u
meas tran pvcm_pp pp v(PVCM) from=0.1u to=50.1u
let pvcm_error = (pvcm_avg-pvdd_avg/2)*1e3
let pvcm_ripple = pvcm_pp*1e3
echo "pvcm_error_mv = $&pvcm_error"
echo "pvcm_ripple_mv = $&pvcm_ripple"

* report the simulator effort
let points = length(time)/50.1
echo "points_per_us = $&points"
rusage time tranpoints
.endc
.end

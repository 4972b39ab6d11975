* cap_bank capacitance at codes 0, 6 and 15
.include ../../ip/cap_bank.spice

* supplies and codes
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* TOP held at 0.9 V, BOT driven with 1 V AC
VT0 t0 0 0.9
VT6 t6 0 0.9
VT15 t15 0 0.9
VTH th 0 1.35
VTL tl 0 0.05
VTM tm 0 0.8
VB bot 0 dc 0.9 ac 1
X0 t0 bot lo lo lo lo vdd 0 cap_bank
X6 t6 bot lo hi hi lo vdd 0 cap_bank
X15 t15 bot hi hi hi hi vdd 0 cap_bank
XH th bot hi hi hi hi vdd 0 cap_bank
XL tl bot hi hi hi hi vdd 0 cap_bank
XM tm bot hi hi hi hi vdd 0 cap_bank

.control
set num_threads=1

* capacitance at 100 kHz
ac lin 1 100k 100k
let c0 = mag(i(VT0))/(2*pi*100e3)
let c6 = mag(i(VT6))/(2*pi*100e3)
let c15 = mag(i(VT15))/(2*pi*100e3)
let c15h = mag(i(VTH))/(2*pi*100e3)
let c15l = mag(i(VTL))/(2*pi*100e3)
echo "c_code0_pf = $&c0"
echo "c_code6_pf = $&c6"
echo "c_code15_pf = $&c15"
echo "c_code15_top135_pf = $&c15h"
echo "c_code15_top005_pf = $&c15l"

* switch loss angle at 10 MHz
ac lin 1 1meg 1meg
let loss6 = 90 - abs(180/pi*cph(i(VT6)))
let loss15h = 90 - abs(180/pi*cph(i(VTH)))
let loss15m = 90 - abs(180/pi*cph(i(VTM)))
echo "loss_code6_1mhz_deg = $&loss6"
echo "loss_code15_top135_1mhz_deg = $&loss15h"
echo "loss_code15_top080_1mhz_deg = $&loss15m"
.endc
.end

* integ1 input and feedback gain on the drawn layout
.include ../../ip/ota.spice
.include ../../ip/cap_bank.spice
.include ../../ip/integ1.spice
.include ../../ip/integ2.spice
.include ../../ip/bias.spice
.include ../../ip/comparator.spice

* supplies
VDDA VDDA 0 {vdd}
VDD VDD 0 {vdd}

* bias from VREF through its 1 kohm source
VREFS VREF_SOURCE 0 1.2
RREF VREF_SOURCE VREF 1k
XBIAS VREF VCM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 VDDA 0 bias
XL3 IB3 IB3 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL4 IB4 IB4 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL5 IB5 IB5 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL6 IB6 IB6 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL9 IB9 IB9 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL10 IB10 IB10 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* reset released at 1 us, code 6
VRST RST 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
VTRIM TRIM_HIGH 0 {vdd}

* audio input through 50 ohm, 0.1 V differential from 1.5 us
VINP INP_SOURCE 0 pwl(0 0.9 1.5u 0.9 1.502u 0.95)
VINN INN_SOURCE 0 pwl(0 0.9 1.5u 0.9 1.502u 0.85)
RINP INP_SOURCE INP 50
RINN INN_SOURCE INN 50

* bridge outputs through 0.6 ohm, 0.4 V differential against the input from 2.5 us
VFBP FBP_SOURCE 0 pwl(0 {pvdd/2} 2.5u {pvdd/2} 2.502u {pvdd/2 - 0.2})
VFBN FBN_SOURCE 0 pwl(0 {pvdd/2} 2.5u {pvdd/2} 2.502u {pvdd/2 + 0.2})
RFBP FBP_SOURCE FBP 0.6
RFBN FBN_SOURCE FBN 0.6

* the drawn integrator, loaded by the second one and its comparators
XI1 INP INN FBP FBN I1P I1N VCM IB1 RST 0 TRIM_HIGH TRIM_HIGH 0 VDDA VDD 0 integ1
XI2 I1P I1N ERRP ERRN VCM IB2 RST 0 TRIM_HIGH TRIM_HIGH 0 VDDA VDD 0 integ2
XHIGH ERRP ERRN VCM VCM C1 IB7 VDDA 0 comparator
XLOW ERRN ERRP VCM VCM C2N IB8 VDDA 0 comparator

.control
set num_threads=1
save v(i1p) v(i1n)
tran 5n 3.4u
let vod = v(i1p) - v(i1n)

* slope from the input alone, then with the feedback step added
meas tran vod_a find vod at=1.8u
meas tran vod_b find vod at=2.4u
meas tran vod_c find vod at=2.8u
meas tran vod_d find vod at=3.4u
let input_slope = (vod_b - vod_a) / 0.6e-6
let both_slope = (vod_d - vod_c) / 0.6e-6
let feedback_slope = both_slope - input_slope

* Rfb/Rin from the two slopes per volt, and Rin*C from the input slope
let ratio = (input_slope / 0.1) / (feedback_slope / -0.4)
let integ1_fb_gain_db = 20 * log10(ratio)
let integ1_tau_us = 0.1 / abs(input_slope) * 1e6
echo "integ1_fb_gain_db = $&integ1_fb_gain_db"
echo "integ1_tau_us = $&integ1_tau_us"
.endc
.end

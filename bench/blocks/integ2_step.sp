* integ2 in clipping behind the real integ1
.include ../../ip/integ1.spice
.include ../../ip/integ2.spice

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

* audio input at rest through 50 ohm
VINP INP_SOURCE 0 0.9
VINN INN_SOURCE 0 0.9
RINP INP_SOURCE INP 50
RINN INN_SOURCE INN 50

* bridge outputs through 0.6 ohm
* Mid until 3 us, then held in State 1 for 10 us, State 2 for 10 us, and mid again, as a
* stuck or clipped bridge would leave them. Edges of 2 ns.
VOUTP OUTP_SOURCE 0 pwl(0 {pvdd/2} 3u {pvdd/2} 3.002u {pvdd} 13u {pvdd} 13.002u 0 23u 0 23.002u {pvdd/2})
VOUTN OUTN_SOURCE 0 pwl(0 {pvdd/2} 3u {pvdd/2} 3.002u 0 13u 0 13.002u {pvdd} 23u {pvdd} 23.002u {pvdd/2})
ROUTP OUTP_SOURCE OUTP 0.6
ROUTN OUTN_SOURCE OUTN 0.6

* loop filter, the bridge entering crossed
XI1 INP INN OUTN OUTP I1P I1N VCM IB1 RST 0 TRIM_HIGH TRIM_HIGH 0 VDDA VDD 0 integ1
XI2 I1P I1N ERRP ERRN VCM IB2 RST 0 TRIM_HIGH TRIM_HIGH 0 VDDA VDD 0 integ2

* comparators as the load, triangle at its centre
XHIGH ERRP ERRN VCM VCM C1 IB7 VDDA 0 comparator
XLOW ERRN ERRP VCM VCM C2N IB8 VDDA 0 comparator

.control
set num_threads=1
save v(xi1.sp) v(xi1.sn) v(xi2.sp) v(xi2.sn) v(i1p) v(i1n) v(errp) v(errn)
tran 5n 30u
let s1_low = min(v(xi1.sp), v(xi1.sn))
let s1_high = max(v(xi1.sp), v(xi1.sn))
let s2_low = min(v(xi2.sp), v(xi2.sn))
let s2_high = max(v(xi2.sp), v(xi2.sn))
let err = v(errp) - v(errn)

* summing nodes at rest and in clipping
meas tran integ2_rest_v avg v(xi2.sp) from=2u to=3u
meas tran integ2_sum_min_v min s2_low from=3u to=23u
meas tran integ2_sum_max_v max s2_high from=3u to=23u
meas tran integ2_settled_min_v min s2_low from=8u to=13u
meas tran integ2_settled_min2_v min s2_low from=18u to=23u
meas tran integ2_t_min when s2_low=integ2_sum_min_v
meas tran integ1_sum_min_v min s1_low from=3u to=23u
meas tran integ1_sum_max_v max s1_high from=3u to=23u
meas tran integ1_out_min_v min v(i1p) from=3u to=23u
meas tran err_min_v min v(errp) from=3u to=23u
meas tran err_clip_v find err at=12.9u
meas tran err_rest_v find err at=29.9u
.endc
.end

* bias start-up from a supply ramp
.include ../../ip/bias.spice

* supply ramp and reference through its source resistance
VDDA vdda 0 pwl(0 0 10u {vdd})
VREFS vrefs 0 1.2
RREF vrefs vref 1k

* diode loads like the ota inputs
XB vref vcm i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 vdda 0 bias
XD1 i1 i1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD2 i2 i2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD3 i3 i3 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD4 i4 i4 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD5 i5 i5 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD6 i6 i6 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD7 i7 i7 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD8 i8 i8 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD9 i9 i9 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
VM10 i10 i10m 0
XD10 i10m i10m 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

.control
set num_threads=1
tran 20n 30u uic
let ib10 = i(VM10)*1e6
meas tran ib10_end_ua find ib10 at=30u
meas tran vcm_end find v(vcm) at=30u
meas tran t_settle when ib10=ib10_end_ua*0.99 rise=1
.endc
.end

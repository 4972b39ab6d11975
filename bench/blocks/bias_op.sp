* bias operating point and loop
.include ../../ip/bias.spice
.include ../../ip/ota.spice

* supplies and reference through its source resistance
VDDA vdda 0 {vdd}
VREFS vrefs 0 dc 1.2 ac 1
RREF vrefs vref 1k

* ten ota bias inputs as loads
XB vref vcm i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 vdda 0 bias
VDDL vddl 0 {vdd}
XL1 0 0 l1p l1n vcm i1 vddl 0 ota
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

* report the operating point
op
print v(vcm) v(xb.n) v(xb.g) v(xb.tail) v(xb.d) v(i10)
let ib10_ua = i(VM10)*1e6
let ib_own_ua = -i(VDDA)*1e6 - 10*ib10_ua
let iref_vref_ua = i(VREFS)*1e6
echo "vcm_v = $&v(vcm)"
echo "ib10_ua = $&ib10_ua"
echo "bias_own_ua = $&ib_own_ua"
print iref_vref_ua

* closed-loop reference response, T = H/(1-H) for a symmetric pair
ac dec 20 100 1g
let h = v(xb.n)/v(vref)
let t = h/(1-h)
let ph = 180/pi*cph(t)
meas ac ugf_hz when vdb(t)=0
meas ac ph_deg find ph when vdb(t)=0
let pm = 180 + ph_deg
echo "bias_pm_deg = $&pm"
.endc
.end

* ota_loop phase margins of every ota use and the bias amplifier
.include ../ip/ota.spice
.include ../ip/cap_bank.spice
.include ../ip/bias.spice

* Method
* The differential loops are opened at the ota inputs by Middlebrook's double injection,
* a series voltage source and then a shunt current source at the same point, which keeps
* the operating point: T = (Tv*Ti - 1)/(Tv + Ti + 2). The summing nodes of integ2 are
* high impedance, so a voltage injection alone reads high above 10 MHz.
* The common-mode loop and the bias loop close inside their cells, so each return ratio is
* taken from the reference input of its symmetric pair, T = H/(1 - H) with H the response of
* the sensed node to the reference.
* A dc servo on the differential output (through 1 GH, no effect in ac) stands in for
* the outer loop that sets the integrators' dc point.

* supplies and references
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1
VIN vin 0 0.9
VBR vbr 0 {pvdd/2}
IB1 vdda ib1 10u
IB2 vdda ib2 10u
IB3 vdda ib3 10u

* integ1: Rin from the input, Rfb from the bridge, banks at code 6
XA1 s1pi s1ni o1n o1p vcm ib1 vdda 0 ota
VJ1P s1pi s1p dc 0 ac 0.5
VJ1N s1ni s1n dc 0 ac -0.5
IJ1P 0 s1pi dc 0 ac 0
IJ1N 0 s1ni dc 0 ac 0
XC1P s1p o1p 0 vdd vdd 0 vdd 0 cap_bank
XC1N s1n o1n 0 vdd vdd 0 vdd 0 cap_bank
XR1P vin s1p 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XR1N vin s1n 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1P1 vbr f1p1 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1P2 f1p1 f1p2 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1P3 f1p2 f1p3 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1P4 f1p3 s1p 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1N1 vbr f1n1 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1N2 f1n1 f1n2 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1N3 f1n2 f1n3 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XF1N4 f1n3 s1n 0 sky130_fd_pr__res_high_po w=0.35 l=90.4
XL1P o1p l1p 0 sky130_fd_pr__res_high_po w=0.35 l=221.8
XL1N o1n l1n 0 sky130_fd_pr__res_high_po w=0.35 l=221.8
VL1P l1p 0 0.9
VL1N l1n 0 0.9
CW1P o1p 0 0.5p
CW1N o1n 0 0.5p
E1 d1 0 o1p o1n 1
L1 d1 f1 1g
R1 f1 0 1
G1P 0 s1p f1 0 1m
G1N 0 s1n f1 0 -1m

* integ2: R2 from integ1, bank in series with Rz and its lead cap, comparator networks as load
XA2 s2pi s2ni o2n o2p vcm ib2 vdda 0 ota
VJ2P s2pi s2p dc 0 ac 0.5
VJ2N s2ni s2n dc 0 ac -0.5
IJ2P 0 s2pi dc 0 ac 0
IJ2N 0 s2ni dc 0 ac 0
XC2P s2p z2p 0 vdd vdd 0 vdd 0 cap_bank
XC2N s2n z2n 0 vdd vdd 0 vdd 0 cap_bank
XR2P vin s2p 0 sky130_fd_pr__res_high_po w=0.35 l=277.6
XR2N vin s2n 0 sky130_fd_pr__res_high_po w=0.35 l=277.6
XZ2P z2p o2p 0 sky130_fd_pr__res_high_po w=0.35 l=221.8
XZ2N z2n o2n 0 sky130_fd_pr__res_high_po w=0.35 l=221.8
XF2P z2p o2p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XF2N z2n o2n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
RL2P o2p vcm 50k
RL2N o2n vcm 50k
CW2P o2p 0 1p
CW2N o2n 0 1p
E2 d2 0 o2p o2n 1
L2 d2 f2 1g
R2 f2 0 1
G2P 0 s2p f2 0 1m
G2N 0 s2n f2 0 -1m

* carrier: bank feedback, current-source inputs held at 1.1 V through 1 GH only
XA3 s3pi s3ni o3n o3p vcm ib3 vdda 0 ota
VJ3P s3pi s3p dc 0 ac 0.5
VJ3N s3ni s3n dc 0 ac -0.5
IJ3P 0 s3pi dc 0 ac 0
IJ3N 0 s3ni dc 0 ac 0
XC3P s3p o3p 0 vdd vdd 0 vdd 0 cap_bank
XC3N s3n o3n 0 vdd vdd 0 vdd 0 cap_bank
RL3P o3p vcm 50k
RL3N o3n vcm 50k
CW3P o3p 0 1p
CW3N o3n 0 1p
E3 d3 0 o3p o3n 1
L3 d3 f3 1g
R3 f3 0 1
E3P h3p 0 f3 0 1.1 1
E3N h3n 0 f3 0 1.1 -1
L3P h3p s3p 1g
L3N h3n s3n 1g

* bias amplifier with its ten loads
VREFS vrefs 0 dc 1.2 ac 1
RREF vrefs vref 1k
XB vref vcmb b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vdda 0 bias
XD1 b1 b1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD2 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD7 b7 b7 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD8 b8 b8 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD9 b9 b9 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD10 b10 b10 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

.control
set num_threads=1

* operating point
op
echo "ota_loop: summing nodes $&v(s1p) $&v(s2p) $&v(s3p), outputs $&v(o1p) $&v(o2p) $&v(o3p)"

* voltage injection, with the common-mode and bias references driven too
ac dec 40 1k 1g
let tv1 = -v(s1p,s1n)/v(s1pi,s1ni)
let tv2 = -v(s2p,s2n)/v(s2pi,s2ni)
let tv3 = -v(s3p,s3n)/v(s3pi,s3ni)

* common-mode and bias return ratios
let h1 = v(xa1.cms)/v(vcm)
let h2 = v(xa2.cms)/v(vcm)
let h3 = v(xa3.cms)/v(vcm)
let hb = v(xb.n)/v(vref)
let c1 = h1/(1-h1)
let c2 = h2/(1-h2)
let c3 = h3/(1-h3)
let tb = hb/(1-hb)
let q1 = 180/pi*cph(c1)
let q2 = 180/pi*cph(c2)
let q3 = 180/pi*cph(c3)
let qb = 180/pi*cph(tb)

* current injection
alter @vj1p[acmag] = 0
alter @vj1n[acmag] = 0
alter @vj2p[acmag] = 0
alter @vj2n[acmag] = 0
alter @vj3p[acmag] = 0
alter @vj3n[acmag] = 0
alter @ij1p[acmag] = 0.5
alter @ij1n[acmag] = -0.5
alter @ij2p[acmag] = 0.5
alter @ij2n[acmag] = -0.5
alter @ij3p[acmag] = 0.5
alter @ij3n[acmag] = -0.5
ac dec 40 1k 1g
let ti1 = (i(vj1p) - i(vj1n))/(1 - i(vj1p) + i(vj1n))
let ti2 = (i(vj2p) - i(vj2n))/(1 - i(vj2p) + i(vj2n))
let ti3 = (i(vj3p) - i(vj3n))/(1 - i(vj3p) + i(vj3n))

* combine the two injections
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
let c1 = ac1.c1
let c2 = ac1.c2
let c3 = ac1.c3
let tb = ac1.tb
let q1 = ac1.q1
let q2 = ac1.q2
let q3 = ac1.q3
let qb = ac1.qb

* phase at the last unity crossing of each
meas ac f_integ1 when vdb(t1)=0 fall=last
meas ac f_integ2 when vdb(t2)=0 fall=last
meas ac f_carrier when vdb(t3)=0 fall=last
meas ac f_bias when vdb(tb)=0 fall=last
meas ac f_cm1 when vdb(c1)=0 fall=last
meas ac f_cm2 when vdb(c2)=0 fall=last
meas ac f_cm3 when vdb(c3)=0 fall=last
meas ac a_integ1 find p1 at=f_integ1
meas ac a_integ2 find p2 at=f_integ2
meas ac a_carrier find p3 at=f_carrier
meas ac a_bias find qb at=f_bias
meas ac a_cm1 find q1 at=f_cm1
meas ac a_cm2 find q2 at=f_cm2
meas ac a_cm3 find q3 at=f_cm3

* report each margin and the worst
let pm_integ1 = 180 + a_integ1
let pm_integ2 = 180 + a_integ2
let pm_carrier = 180 + a_carrier
let pm_bias = 180 + a_bias
let pm_cm1 = 180 + a_cm1
let pm_cm2 = 180 + a_cm2
let pm_cm3 = 180 + a_cm3
print pm_integ1 pm_integ2 pm_carrier pm_bias pm_cm1 pm_cm2 pm_cm3
let dm = min(vecmin(pm_integ1), vecmin(pm_integ2))
let dm = min(dm, min(vecmin(pm_carrier), vecmin(pm_bias)))
let cm = min(vecmin(pm_cm1), min(vecmin(pm_cm2), vecmin(pm_cm3)))
echo "dm_pm_deg = $&dm"
echo "cm_pm_deg = $&cm"
.endc
.end

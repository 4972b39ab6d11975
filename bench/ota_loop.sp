* ota_loop phase margins of every ota use and the bias amplifier
.include ../ip/ota.spice
.include ../ip/cap_bank.spice
.include ../ip/bias.spice
.include ../ip/integ1.spice
.include ../ip/integ2.spice
.include ../ip/comparator.spice
.include ../ip/carrier.spice

* Method
* The differential loops, the carrier's servo among them, are opened at the ota inputs by
* Middlebrook's double injection, a series voltage source and then a shunt current source at
* the same point, which keeps the operating point: T = (Tv*Ti - 1)/(Tv + Ti + 2). The summing
* nodes of integ2 are high impedance, so a voltage injection alone reads high above 10 MHz.
* The common-mode loop and the bias loop close inside their cells, so each return ratio is
* taken from the reference input of its symmetric pair, T = H/(1 - H) with H the response of
* the sensed node to the reference.
* A dc servo on the differential output (through 1 GH, no effect in ac) stands in for
* the outer loop that sets the integrators' dc point.

* operating point aid
* Add 1 Tohm from every node to ground, because without it the operating point of this bench
* failed at ss_cold once the carriers were in. It moved no margin by more than 0.1 deg at the
* corners that solved without it.
.option rshunt=1e12

* supplies and references
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VIN vin 0 0.9
VBR vbr 0 {pvdd/2}

* VCM and the bias currents come from the bias block below. VCMI carries only the ac drive
* of the common-mode references, in the second run, because in the first it would reach the
* bias amplifier's gate line through the output mirrors.
VCMI vcm vcmb dc 0 ac 0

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
XR2P vin s2p 0 sky130_fd_pr__res_high_po w=0.35 l=189
XR2N vin s2n 0 sky130_fd_pr__res_high_po w=0.35 l=189
XZ2P z2p o2p 0 sky130_fd_pr__res_high_po w=0.35 l=151.2
XZ2N z2n o2n 0 sky130_fd_pr__res_high_po w=0.35 l=151.2
XF2P z2p o2p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XF2N z2n o2n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
RL2P o2p vin 50k
RL2N o2n vin 50k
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
RL3P o3p vin 50k
RL3N o3n vin 50k
CW3P o3p 0 1p
CW3N o3n 0 1p
E3 d3 0 o3p o3n 1
L3 d3 f3 1g
R3 f3 0 1
E3P h3p 0 f3 0 1.1 1
E3N h3n 0 f3 0 1.1 -1
L3P h3p s3p 1g
L3N h3n s3n 1g

* carrier servo inside the real carrier, codes 0 and 15
* With CLK at mid-rail the steering pair splits the sink evenly, the mean of the running carrier.
* The carriers take their bias and VCM from a bias block of their own, so the bias loop above
* keeps its real load. VCMS carries the ac drive of the servos' common-mode reference alone.
VCLK clk 0 {0.5*vdd}
VPVDD pvdd 0 {pvdd}
VCMS vcmsrv vcms dc 0 ac 0
XBS vref vcms bs1 bs2 bs3 bs4 bs5 bs6 bs7 bs8 bs9 bs10 vdda 0 bias
XS4 clk t4p t4n vcms bs1 bs2 s4p s4n o4p o4n 0 0 0 0 pvdd vdda vdd 0 carrier_core
XA4 s4pi s4ni o4p o4n vcmsrv bs3 vdda 0 ota
VJ4P s4pi s4p dc 0 ac 0.5
VJ4N s4ni s4n dc 0 ac -0.5
IJ4P 0 s4pi dc 0 ac 0
IJ4N 0 s4ni dc 0 ac 0
XK4H vin vin t4p t4n c4h bs4 vdda 0 comparator
XK4L vin vin t4p t4n c4l bs5 vdda 0 comparator
XS5 clk t5p t5n vcms bs6 bs7 s5p s5n o5p o5n vdd vdd vdd vdd pvdd vdda vdd 0 carrier_core
XA5 s5pi s5ni o5p o5n vcmsrv bs8 vdda 0 ota
VJ5P s5pi s5p dc 0 ac 0.5
VJ5N s5ni s5n dc 0 ac -0.5
IJ5P 0 s5pi dc 0 ac 0
IJ5N 0 s5ni dc 0 ac 0
XK5H vin vin t5p t5n c5h bs9 vdda 0 comparator
XK5L vin vin t5p t5n c5l bs10 vdda 0 comparator

* bias amplifier with its ten loads
VREFS vrefs 0 dc 1.2 ac 1
RREF vrefs vref 1k
XB vref vcmb ib1 ib2 ib3 b4 b5 b6 b7 b8 b9 b10 vdda 0 bias
XD6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD9 b9 b9 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XD10 b10 b10 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* class-D loop: integ1 and integ2 as instanced, code 6, comparators as the load
* The comparators' triangle inputs sit at the carrier's centre on a source of their own, so the
* ac on err does not reach the bias through them.
* The bridge is an ac source on OUTP and OUTN, entering integ1 crossed. A dc servo from err
* (through 1 GH, no effect in ac) sets the operating point, as the modulator does in use.
XD1 vin vin outn_ac outp_ac d1p d1n vcmb b4 0 0 vdd vdd 0 vdda vdd 0 integ1
XD2 d1p d1n errp errn vcmb b5 0 0 vdd vdd 0 vdda vdd 0 integ2
XK1 errp errn vtri vtri c1 b7 vdda 0 comparator
XK2 errn errp vtri vtri c2n b8 vdda 0 comparator
VTRI vtri 0 0.9
E4 d4 0 errp errn 1
L4 d4 f4 1g
R4 f4 0 1
BOP outp 0 v={pvdd/2} + 5*v(f4)
BON outn 0 v={pvdd/2} - 5*v(f4)
VOP outp_ac outp dc 0 ac 0
VON outn_ac outn dc 0 ac 0

.control
set num_threads=1

* operating point
op
echo "ota_loop: summing nodes $&v(s1p) $&v(s2p) $&v(s3p), outputs $&v(o1p) $&v(o2p) $&v(o3p)"
echo "ota_loop: servo summing nodes $&v(s4p) $&v(s5p), outputs $&v(o4p) $&v(o4n) $&v(o5p) $&v(o5n), triangle $&v(t4p) $&v(t4n)"
echo "ota_loop: class-D loop err $&v(errp) $&v(errn), integ1 $&v(d1p) $&v(d1n)"

* voltage injection, with the common-mode and bias references driven too
ac dec 40 1k 1g
let tv1 = -v(s1p,s1n)/v(s1pi,s1ni)
let tv2 = -v(s2p,s2n)/v(s2pi,s2ni)
let tv3 = -v(s3p,s3n)/v(s3pi,s3ni)
let tv4 = -v(s4p,s4n)/v(s4pi,s4ni)
let tv5 = -v(s5p,s5n)/v(s5pi,s5ni)


* bias closed-loop ratio
let hb = v(xb.n)/v(vref)

* current injection
alter @vj1p[acmag] = 0
alter @vj1n[acmag] = 0
alter @vj2p[acmag] = 0
alter @vj2n[acmag] = 0
alter @vj3p[acmag] = 0
alter @vj3n[acmag] = 0
alter @vj4p[acmag] = 0
alter @vj4n[acmag] = 0
alter @vj5p[acmag] = 0
alter @vj5n[acmag] = 0
alter @ij1p[acmag] = 0.5
alter @ij1n[acmag] = -0.5
alter @ij2p[acmag] = 0.5
alter @ij2n[acmag] = -0.5
alter @ij3p[acmag] = 0.5
alter @ij3n[acmag] = -0.5
alter @ij4p[acmag] = 0.5
alter @ij4n[acmag] = -0.5
alter @ij5p[acmag] = 0.5
alter @ij5n[acmag] = -0.5
alter @vrefs[acmag] = 0
alter @vcmi[acmag] = 1
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac dec 40 1k 1g
let ti1 = (i(vj1p) - i(vj1n))/(1 - i(vj1p) + i(vj1n))
let ti2 = (i(vj2p) - i(vj2n))/(1 - i(vj2p) + i(vj2n))
let ti3 = (i(vj3p) - i(vj3n))/(1 - i(vj3p) + i(vj3n))
let ti4 = (i(vj4p) - i(vj4n))/(1 - i(vj4p) + i(vj4n))
let ti5 = (i(vj5p) - i(vj5n))/(1 - i(vj5p) + i(vj5n))

* common-mode closed-loop ratios
let h1 = v(xa1.cms)/v(vcm)
let h2 = v(xa2.cms)/v(vcm)
let h3 = v(xa3.cms)/v(vcm)

* class-D loop
* L = -Km*b*H*exp(-s*40 ns), H from the bridge to err. The carrier's Atri goes as 1/(R*C) with
* the same resistor and bank, so Km = 10*Rfb*C1/4 us, and Rfb*C1 is read from integ1's gain
* at 20 kHz. b is the load divider 16/(16 + 2*Rleg) for Rleg 0.6 and 1.2 ohm.
let hd = v(errp,errn)/v(outp_ac,outn_ac)
let g1 = mag(v(d1p,d1n)/v(outp_ac,outn_ac))
meas ac g1_20k find g1 at=20k
let rfb_c1 = 1/(2*pi*20e3*g1_20k)
let km = 10*rfb_c1/4e-6
let turn = -2*pi*frequency*40e-9
let lhigh = -km*0.930*hd*(cos(turn) + j(sin(turn)))
let llow = -km*0.870*hd*(cos(turn) + j(sin(turn)))
let rfb_c1_us = rfb_c1*1e6
print rfb_c1_us km

* servo common-mode loops, alone
* In the run above the differential injection also moves the servos' common-mode sense, so this
* run drives their reference alone.
alter @ij4p[acmag] = 0
alter @ij4n[acmag] = 0
alter @ij5p[acmag] = 0
alter @ij5n[acmag] = 0
alter @vcms[acmag] = 1
ac dec 40 1k 1g
let h4 = v(xa4.cms)/v(vcmsrv)
let h5 = v(xa5.cms)/v(vcmsrv)

* hand the ratios to tools/loopgain.py
let tv1 = ac1.tv1
let tv2 = ac1.tv2
let tv3 = ac1.tv3
let tv4 = ac1.tv4
let tv5 = ac1.tv5
let hb = ac1.hb
let ti1 = ac2.ti1
let ti2 = ac2.ti2
let ti3 = ac2.ti3
let ti4 = ac2.ti4
let ti5 = ac2.ti5
let h1 = ac2.h1
let h2 = ac2.h2
let h3 = ac2.h3
let lhigh = ac2.lhigh
let llow = ac2.llow
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt tv1 ti1 tv2 ti2 tv3 ti3 tv4 ti4 tv5 ti5 hb h1 h2 h3 h4 h5 lhigh llow
.endc
.end

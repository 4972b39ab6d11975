* integ2

.subckt integ2 INP INN OUTP OUTN VCM IB RST T0 T1 T2 T3 VDDA VDD VSS

* Loop gain above the zero, with Km = PVDD/Atri = 10 from the carrier's feed-forward:
*   L(f) = Km*(Rz/R2)/(2*pi*f*Rfb*C1) * sqrt(1 + (fz/f)^2),  Rfb*C1 = 4 us,  fz = 1/(2*pi*Rz*C2)
* Atri = PVDD*T/(10*R*C) with the carrier's R and bank matched to these, so Km*(Rz/R2)/(Rfb*C1)
* holds over RC spread and trim code, and only fz moves with RC.
*   Rz/R2 = 0.8: 10*0.8/(2*pi*4 us) = 318 kHz, times 1.05 for the zero and 0.93 to 0.96 for the
*   bridge resistance into 16 ohm, 310 to 320 kHz.
*   Rz = 152 kohm, C2 = 16.5 pF: fz = 63 kHz, a fifth of the lowest crossover.
*   Phase at 320 kHz: atan(320/63) = 79 deg, less 4.6 deg for 40 ns of delay and 4 deg for the
*   lead across Rz and the amplifier, about 70 deg. L(20 kHz) = 320*63/20^2 = 50, 34 dB.
* With fz at 95 kHz (C2 = 11 pF) the step overshot 25.5 % at ss, -40 C, PVDD 5.5 V.
* R2 sits 25 % above Rz because the switching ripple on err raises the modulator's small-signal
* gain. The ripple scales with the carrier, so the ratio holds at every PVDD.

* amplifier, outputs crossed for the inverting sense
XA SP SN OUTN OUTP VCM IB VDDA VSS ota

* R2 and Rz
* Units of 38 kohm at tt, R2 five and Rz four per side, interleaved with a dummy at each end.
XDP0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIP1 INP IP1 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZP1 ZP ZP1 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIP2 IP1 IP2 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZP2 ZP1 ZP2 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIP3 IP2 IP3 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZP3 ZP2 ZP3 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIP4 IP3 IP4 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZP4 ZP3 OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIP5 IP4 SP VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XDP1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XDN0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIN1 INN IN1 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZN1 ZN ZN1 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIN2 IN1 IN2 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZN2 ZN1 ZN2 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIN3 IN2 IN3 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZN3 ZN2 ZN3 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIN4 IN3 IN4 VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XZN4 ZN3 OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XIN5 IN4 SN VSS sky130_fd_pr__res_high_po w=0.35 l=37.8
XDN1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=37.8

* lead across Rz
* The ota input capacitance and R2||Rz make a pole near 4 MHz in the amplifier loop, so
* 0.2 pF across each Rz restores its margin.
XFP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XFN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* banks in series with Rz, TOP on the summing nodes
* Units of 19.18 um have 1.5 times the area of a 0.5 pF unit, so the search sets both
* integrators with one code.
XCP SP ZP T0 T1 T2 T3 VDD VSS cap_bank unit=19.18
XCN SN ZN T0 T1 T2 T3 VDD VSS cap_bank unit=19.18

* reset gates from the summing nodes to the outputs
XRI RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XRIP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XSNP SP RST ZP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low Vt for the 0.9 V summing node
XSPP SP RSTB ZP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few kohm clears 15 pF in well under 1 us
XSNN SN RST ZN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XSNP
XSPN SN RSTB ZN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XSPP

* summing-node clamps
* Each PMOS joins the two summing nodes once its gate output falls below the err swing, and the
* amplifier then holds them equal through it. R2's current crosses from one node to the other,
* so their common mode stays at integ1's (VCM) while clipped. They sit at the same voltage
* while the loop is closed, so neither carries current then.
XKS SP OUTP SN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; wide, because the body sits 0.6 V above the summing nodes
XKT SN OUTN SP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; matched to XKS

* output clamps with back-calculation
* An output below VL (0.85 V differential, 0.3 V beyond the largest carrier peak) draws current
* out of C2 only, since each path into a summing node returns through the other side's Rz node.
* C2 then leaves a clip charged against integ1's windup, and the loop recovers without undershoot.
* VL is a replica of the sense devices over 200 kohm fed from IB, so the threshold follows VREF.
XCR CG IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA, a quarter of the ota reference
XCD CG CG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XCS
XCS VB CG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA into the replica
XRL VB VB VL VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; twice a sense device, so each conducts 1.2 uA at VL
XRB VL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm, VL 0.475 V
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF holds VB against the outputs' ripple
XLP SP VB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; wide, so the 4 uA of a held clip stays in weak inversion
XLPZ ZN VB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to XLP
XLPM DP VB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to XLP
XMPB DP IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.1 uA keeps XMPD near its threshold, so the mirror follows XLPM at once
XMPD DP DP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; wide for a low Vsg, so XLPM drains near XLP at 1.62 V and the copies match
XMPN SN DP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; returns the current of XLP into SN
XMPZ ZP DP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; passes it through Rz instead of C2
XLN SN VB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to XLP
XLNZ ZP VB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to XLP
XLNM DN VB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to XLP
XMNB DN IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matched to XMPB
XMND DN DN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; matched to XMPD
XMNP SP DN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; returns the current of XLN into SP
XMNZ ZN DN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; matched to XMPZ

.ends integ2

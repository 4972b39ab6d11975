* integ2

.subckt integ2 INP INN OUTP OUTN VCM IB RST T0 T1 T2 T3 VDDA VDD VSS

* Loop gain above the zero (Km = PVDD/0.5 V, Rfb*C1 = 4 us, R2 = 1.25 Rz):
*   L(f) = Km*(Rz/R2)/(2*pi*f*Rfb*C1) * sqrt(1 + (fz/f)^2),  fz = 1/(2*pi*Rz*C2) = 65 kHz
*   PVDD 3.0 V: Km = 6, crossover 198 kHz, phase 180 - 90 - 90 + atan(198/65) = 72 deg,
*     less 2.9 deg for 40 ns of delay and 3 deg for the lead pole (3.6 MHz), about 66 deg
*   PVDD 5.5 V: Km = 11, crossover 355 kHz, 80 - 5 - 6 = 69 deg
* R2 sits 25 % above Rz because the switching ripple on err raises the modulator's small-signal
* gain at the top of the PVDD range, where R2 = Rz gave 26.5 % step overshoot at 5.5 V.

* amplifier, outputs crossed for the inverting sense
XA SP SN OUTN OUTP VCM IB VDDA VSS ota

* R2 and Rz, 139 kohm and 111 kohm units at tt
* R2 and Rz are two units each, placed in the listed order with a dummy at each end.
XDP0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110.9
XIP1 INP IP1 VSS sky130_fd_pr__res_high_po w=0.35 l=138.8
XZP1 ZP ZP1 VSS sky130_fd_pr__res_high_po w=0.35 l=110.9
XIP2 IP1 SP VSS sky130_fd_pr__res_high_po w=0.35 l=138.8
XZP2 ZP1 OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=110.9
XDP1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110.9
XDN0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110.9
XIN1 INN IN1 VSS sky130_fd_pr__res_high_po w=0.35 l=138.8
XZN1 ZN ZN1 VSS sky130_fd_pr__res_high_po w=0.35 l=110.9
XIN2 IN1 SN VSS sky130_fd_pr__res_high_po w=0.35 l=138.8
XZN2 ZN1 OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=110.9
XDN1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110.9

* lead across Rz
* The ota input capacitance and R2||Rz make a pole near 3 MHz in the amplifier loop, so
* 0.2 pF across each Rz restores its margin. It costs the outer loop 4 deg at 250 kHz.
XFP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XFN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* banks in series with Rz, TOP on the summing nodes
XCP SP ZP T0 T1 T2 T3 VDD VSS cap_bank
XCN SN ZN T0 T1 T2 T3 VDD VSS cap_bank

* reset gates from the summing nodes to the outputs
XRI RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XRIP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XSNP SP RST ZP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low Vt for the 0.9 V summing node
XSPP SP RSTB ZP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few kohm clears 15 pF in well under 1 us
XSNN SN RST ZN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XSNP
XSPN SN RSTB ZN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XSPP

.ends integ2

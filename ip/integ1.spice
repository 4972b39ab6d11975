* integ1

.subckt integ1 INP INN FBP FBN OUTP OUTN VCM IB RST T0 T1 T2 T3 VDDA VDD VSS

* amplifier, outputs crossed for the inverting sense
XA SP SN OUTN OUTP VCM IB VDDA VSS ota

* input and feedback resistors
* Every unit is 90.9 kohm at tt (Rin*C = 1 us with 11 pF at code 6). Rin is one unit and
* Rfb four in series, placed in the listed order with a dummy at each end of the row.
XDP0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFP1 FBP FP1 VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFP2 FP1 FP2 VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XRP INP SP VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFP3 FP2 FP3 VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFP4 FP3 SP VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XDP1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XDN0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFN1 FBN FN1 VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFN2 FN1 FN2 VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XRN INN SN VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFN3 FN2 FN3 VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XFN4 FN3 SN VSS sky130_fd_pr__res_high_po w=0.35 l=90.4
XDN1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90.4

* integrating banks, TOP on the summing nodes
XCP SP OUTP T0 T1 T2 T3 VDD VSS cap_bank unit=15.22 ; drawn unit, 0.5 pF with its extracted fringe
XCN SN OUTN T0 T1 T2 T3 VDD VSS cap_bank unit=15.22

* reset gates across the banks
XRI RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XRIP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XSNP SP RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low Vt for the 0.9 V summing node
XSPP SP RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few kohm clears 15 pF in well under 1 us
XSNN SN RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XSNP
XSPN SN RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XSPP

* summing-node clamps
* Each PMOS joins the two summing nodes once its gate output falls below the normal swing, and the
* amplifier then holds them equal through it. They sit at the same voltage while the loop is closed,
* so neither carries current then.
XKS SP OUTP SN VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=12 ad=6.96 as=7.54 pd=55.68 ps=60.32 ; 18 uA of clipped input and feedback current, body 0.4 V above source
XKT SN OUTN SP VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.35 nf=12 ad=6.96 as=7.54 pd=55.68 ps=60.32 ; matched to XKS

.ends integ1

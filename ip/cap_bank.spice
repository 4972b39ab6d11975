* cap_bank

.subckt cap_bank TOP BOT T0 T1 T2 T3 VDD VSS unit=15.66

* A bare 15.66 um unit is 0.5 pF. The drawn integ1 passes a smaller unit, which comes to 0.5 pF
* with the fringe and wiring capacitance that its extraction adds.

* Low-Vt switches are used because TOP rests near 0.9 V, where a standard
* transmission gate on 1.62 V at ss, -40 C exceeds 400 kohm.

* fixed units, 0.5 pF each
XCF0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCF15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* bit 0, one unit
XC0A S0 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XIN0 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XIP0 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XSN0 TOP T0 S0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low Vt, TOP sits mid-rail
XSP0 TOP T0B S0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; under 7 kohm at 0.9 V, ss, -40 C

* bit 1, two units
XC1A S1 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC1B S1 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XIN1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XIP1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XSN1 TOP T1 S1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; scaled with the units
XSP1 TOP T1B S1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; scaled with the units

* bit 2, four units
XC2A S2 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC2B S2 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC2C S2 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC2D S2 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XIN2 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XIP2 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XSN2 TOP T2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; scaled with the units
XSP2 TOP T2B S2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; scaled with the units

* bit 3, eight units
XC3A S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC3B S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC3C S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC3D S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC3E S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC3F S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC3G S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XC3H S3 BOT sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XIN3 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XIP3 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XSN3 TOP T3 S3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32 ; scaled with the units
XSP3 TOP T3B S3 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64 ; scaled with the units

.ends cap_bank

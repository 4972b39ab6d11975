* carrier

.subckt carrier CLK TRIP TRIN VCM IB1 IB2 IB3 IB4 T0 T1 T2 T3 VDDA VDD VSS

* buffer clock
XCK1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCK2N CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCK2P CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.74 ps=3.74

* slope currents
* Each summing node takes a constant 11 uA from a PMOS source, and a 22 uA
* sink is steered to one node or the other, so each node sees +-11 uA.
* With 11 pF at code 6 this gives 1 V/us on each output.
XNS IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA reference
XNT STEER IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=2 nf=2 ad=1.6 as=3.19 pd=12.58 ps=25.16 ; 22 uA sink
XNR IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA reference
XNM PBIAS IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA into the PMOS diode
XPD PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XPSP SP PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=11 l=2 nf=2 ad=1.6 as=3.19 pd=12.58 ps=25.16 ; 11 uA
XPSN SN PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=11 l=2 nf=2 ad=1.6 as=3.19 pd=12.58 ps=25.16 ; 11 uA

* steering switches
* The sink draws from SN while CLK is high, which raises TRIP.
XSWN SN CLKI STEER VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWP SP CLKB STEER VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator
XINT SP SN TRIP TRIN VCM IB1 VDDA VSS ota
XBP SP TRIN T0 T1 T2 T3 VDD VSS cap_bank
XBN SN TRIP T0 T1 T2 T3 VDD VSS cap_bank

* centring servo
* A second integrator drives the triangle mean to zero, so the CLK duty
* cannot move it. Its outputs also give the summing nodes their DC level
* through the injection resistors. The resistor in series with each servo
* cap adds the zero that keeps the loop stable, and the input T-sections
* cut the 1 MHz ripple that the servo passes on.
XRSP1 TRIP SFP VSS sky130_fd_pr__res_high_po w=0.35 l=497 ; 500 kohm, two in series per side
XRSP2 SFP SSP VSS sky130_fd_pr__res_high_po w=0.35 l=497
XRSN1 TRIN SFN VSS sky130_fd_pr__res_high_po w=0.35 l=497
XRSN2 SFN SSN VSS sky130_fd_pr__res_high_po w=0.35 l=497
XCFP SFP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, pole near 300 kHz
XCFN SFN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XSRV SSP SSN SERVOP SERVON VCM IB4 VDDA VSS ota
XRZP SERVON ZP VSS sky130_fd_pr__res_high_po w=0.35 l=1990 ; 2 Mohm, zero near 27 kHz with 3 pF
XCZP ZP SSP sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; 3 pF
XRZN SERVOP ZN VSS sky130_fd_pr__res_high_po w=0.35 l=1990
XCZN ZN SSN sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XRIP SERVOP SN VSS sky130_fd_pr__res_high_po w=0.35 l=249 ; 250 kohm injection
XRIN SERVON SP VSS sky130_fd_pr__res_high_po w=0.35 l=249

.ends carrier

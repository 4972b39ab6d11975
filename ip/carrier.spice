* carrier

.subckt carrier CLK TRIP TRIN VCM IB1 IB2 IB3 IB4 T0 T1 T2 T3 VDDA VDD VSS

* slow clock
* The steering pair compares CLKSLOW with CLKREF. CLKSLOW is a quarter of CLK
* plus half of VDD and CLKREF is 0.625 of VDD, so a clock held at mid-rail
* splits the sink evenly and the carrier starts centred. The high common
* level keeps STEER above 0.25 V at ss, -40 C, and the 20 ns edges of
* CLKSLOW move the current slowly enough for the integrator to follow.
XRCK CLK CLKSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=800 ; 800 kohm
XRCH VDD CLKSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=400 ; 400 kohm
XRCL CLKSLOW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800 ; 800 kohm
XCCK CLKSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 20 ns with the 200 kohm source
XRH1 VDD CLKREF VSS sky130_fd_pr__res_high_po w=0.35 l=480 ; 480 kohm over 800 kohm, 1.4 uA from VDD
XRH2 CLKREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800
XCH CLKREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds CLKREF against the pair's gate charge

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

* steering pair
* The sink draws from SN while CLK is high, which raises TRIP.
XSWN SN CLKSLOW STEER VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; low Vt and wide, keeps STEER high
XSWP SP CLKREF STEER VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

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

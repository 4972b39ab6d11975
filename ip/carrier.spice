* carrier

.subckt carrier CLK TRIP TRIN VCM IB1 IB2 IB3 T0 T1 T2 T3 PVDD VDDA VDD VSS
XCORE CLK TRIP TRIN VCM IB1 IB2 SSP SSN SERVOP SERVON T0 T1 T2 T3 PVDD VDDA VDD VSS carrier_core
XSRV SSP SSN SERVOP SERVON VCM IB3 VDDA VSS ota
.ends carrier

* triangle integrator, feed-forward and servo network
* The servo amplifier stays outside this cell, so ota_loop can open its loop at its inputs.
.subckt carrier_core CLK TRIP TRIN VCM IB1 IB2 SSP SSN SERVOP SERVON T0 T1 T2 T3 PVDD VDDA VDD VSS

* slow clock
* CLKSLOW is (CLK + 2 VDD)/4 against CLKREF at 0.625 VDD, so a clock held at mid-rail splits the
* sink evenly and its 20 ns edges move the current slowly enough for the integrator to follow.
XRCK CLK CLKSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=800 ; 800 kohm
XRCH VDD CLKSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=400 ; 400 kohm
XRCL CLKSLOW VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800 ; 800 kohm
XCCK CLKSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 20 ns with the 200 kohm source
XRH1 VDD CLKREF VSS sky130_fd_pr__res_high_po w=0.35 l=480 ; 480 kohm over 800 kohm, 1.4 uA from VDD
XRH2 CLKREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800
XCH CLKREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds CLKREF against the pair's gate charge

* supply divider
* The cap's 200 kHz pole keeps the bridge's 2 MHz edges off the slope but tracks audio-band ripple.
XDV1 PVDD DV1 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6 ; 364 kohm units
XDV2 DV1 DV2 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV3 DV2 DV3 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV4 DV3 DV4 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV5 DV4 DV5 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV6 DV5 DV6 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV7 DV6 DV7 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV8 DV7 DV8 VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV9 DV8 FFIN VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XDV10 FFIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=361.6
XCDV FFIN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 2.4 pF on 327 kohm

* feed-forward amplifier bias
XNB IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA reference
XNC TB IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA into the PMOS diode
XPB TB TB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XPT FS TB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA tail

* feed-forward amplifier, pair XFA and XFB and mirror XNLA and XNLB matched
* A PMOS pair takes FFIN at 0.30 to 0.55 V, and 10 pF at FO sets the dominant pole.
XFA FA FFIN FS VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vsg leaves the tail room at ss, -40 C
XFB FO FFS FS VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLA FA FA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLB FO FA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFO FO VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF
XNG PBIAS FO VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38 ; 5.5 uA at the current density of XNLA

* voltage-to-current converter
* XRV is one 90.9 kohm unit of the integrators' Rin, so the slope current goes as PVDD/R and the
* triangle amplitude as PVDD*T/(R*C). At code 6 Rin*C = T = 1 us, and each summing node gets
* +-2*PVDD/10/R = +-11 uA at PVDD 5.0 V, 1 V/us on each output on 11 pF, so Atri = PVDD/10.
XPD PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5.5 uA unit
XPR FFS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sensed unit
XRV FFS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90.4

* slope currents
* Each summing node takes two units from a PMOS source, and a sink of four units is steered to
* one node or the other, so each node sees +-2 units.
XPSP SP PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; 2 units
XPSN SN PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; 2 units
XPK SK PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; 2 units into the sink mirror
XNS SK SK VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNT STEER SK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; 4 units

* steering pair
* The sink draws from SN while CLK is high, which raises TRIP.
XSWN SN CLKSLOW STEER VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; low Vt and wide, keeps STEER high
XSWP SP CLKREF STEER VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* integrator
XINT SP SN TRIP TRIN VCM IB1 VDDA VSS ota
XBP SP TRIN T0 T1 T2 T3 VDD VSS cap_bank unit=15.66 ; 0.5 pF units, as the drawn ones with their fringe
XBN SN TRIP T0 T1 T2 T3 VDD VSS cap_bank unit=15.66

* centring servo
* A second integrator holds the triangle's mean at zero whatever the CLK duty, and also sets the
* summing nodes' DC level through the injection resistors.
XRSP1 TRIP SFP VSS sky130_fd_pr__res_high_po w=0.35 l=497 ; 500 kohm, two in series per side
XRSP2 SFP SSP VSS sky130_fd_pr__res_high_po w=0.35 l=497
XRSN1 TRIN SFN VSS sky130_fd_pr__res_high_po w=0.35 l=497
XRSN2 SFN SSN VSS sky130_fd_pr__res_high_po w=0.35 l=497
XCFP SFP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, pole near 300 kHz
XCFN SFN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRZP SERVON ZP VSS sky130_fd_pr__res_high_po w=0.35 l=1990 ; 2 Mohm, zero near 27 kHz with 3 pF
XCZP ZP SSP sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; 3 pF
XRZN SERVOP ZN VSS sky130_fd_pr__res_high_po w=0.35 l=1990
XCZN ZN SSN sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XRIP SERVOP SN VSS sky130_fd_pr__res_high_po w=0.35 l=249 ; 250 kohm injection
XRIN SERVON SP VSS sky130_fd_pr__res_high_po w=0.35 l=249

* servo lead capacitors
* Above the 27 kHz zero the 2 Mohm alone would feed the summing node, whose own capacitance then
* puts a pole below the servo's crossover. 0.1 pF across each resistor keeps the feedback capacitive.
XCLP SERVON ZP sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 ; 0.1 pF
XCLN SERVOP ZN sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

.ends carrier_core

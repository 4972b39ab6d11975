* tc_replica

.subckt tc_replica VREF CLK CHARGE RESET T0 T1 T2 T3 CMP IB VDDA VDD VSS

* replica resistor
* Rrep is Rin less 1.3 kohm, the VREF source resistance (1 kohm) and the
* charge switch, so the replica time constant matches Rin times the bank.
XRREP VREF RT VSS sky130_fd_pr__res_high_po w=0.35 l=89.1 ; Rin is l=90.4 at the same width

* charge switch
* The switch is driven straight from CHARGE, about 20 fF of gate for the
* logic buffer.
XSW RT CHARGE X VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; about 300 ohm at 0.76 V, 0.3 % of Rrep

* delay reset
* X is shorted about 50 ns after RESET rises, once tc_comparator has opened
* its input select on the result of the charge that the same clock edge
* ended. RESETB falls through the resistor and rises through the wide PMOS,
* so the short still ends within a nanosecond of RESET falling.
XRS1P RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast release
XRS1N RESETB RESET RESETS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRRS RESETS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500 ; 500 kohm with the cap below
XCRS RESETB VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRS2N SHORT RESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRS2P SHORT RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset switch
XSR X SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timing capacitor
XBANK X VSS T0 T1 T2 T3 VDD VSS cap_bank unit=15.66 ; 0.5 pF units, as the drawn ones with their fringe

* threshold divider
* The threshold is 0.621 of VREF, where a replica time constant sits half a
* code-0 step (3.1 %) above 1 us. The search then keeps every code within
* 3.1 % of 1 us, the same bound at every code. The three upper units are
* 1.7 % longer than the five lower ones to set the ratio.
XRD1 VREF D1 VSS sky130_fd_pr__res_high_po w=0.35 l=76.3 ; about 2 uA from VREF in all
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=76.3
XRD3 D2 THR VSS sky130_fd_pr__res_high_po w=0.35 l=76.3
XRD4 THR D4 VSS sky130_fd_pr__res_high_po w=0.35 l=75 ; 75 kohm units
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRD7 D6 D7 VSS sky130_fd_pr__res_high_po w=0.35 l=75
XRD8 D7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=75

* comparison
XCMP X THR CLK RESET CMP IB VDDA VDD VSS tc_comparator

.ends tc_replica

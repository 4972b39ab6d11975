* level_shifter
.subckt level_shifter IN OUT VDD PVDD VSS PGND

* latch the input
* Mreset has its gate on VDD and its source on IN, so it conducts only while IN is low and
* no input inverter is needed. IN sinks the short discharge of the set node.
XMset set_b IN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; overrides the latch PMOS at VDD 1.62 V, PVDD 5.5 V
XMreset set VDD IN PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XMset
XMload1 set_b set PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so the inputs win
XMload2 set set_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so the inputs win

* detect a missing VDD
* The poly pull-up holds vdd_absent high until VDD is above about one NMOS threshold.
* It is the only static load on PVDD, under 1.7 uA at 5.5 V.
XRdetect PVDD vdd_absent VSS sky130_fd_pr__res_high_po w=0.35 l=4000
XMdetect vdd_absent VDD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, low leakage against 4.4 Mohm
XMforce set vdd_absent PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; resets the latch, so OUT is low

* buffer the output
XMoutn OUT set_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the gate_driver inputs
XMoutp OUT set_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; equal edges

.ends level_shifter

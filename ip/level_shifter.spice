* level_shifter
.subckt level_shifter IN OUT VDD PVDD VSS PGND

* input buffer on VDD
XIinn in_b IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIinp in_b IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIbufn in_buf in_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbufp in_buf in_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch
XMset set_b in_buf PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; overrides the latch PMOS at VDD 1.62 V, PVDD 5.5 V
XMreset set in_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMload1 set_b set PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload2 set set_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD detector
* The poly pull-up holds vdd_absent high until VDD is above about one NMOS threshold.
* It is the only static load on PVDD, under 1.7 uA at 5.5 V.
XRdetect PVDD vdd_absent VSS sky130_fd_pr__res_high_po w=0.35 l=4000
XMdetect vdd_absent VDD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output NOR, low while VDD is absent
XMnor1n OUT set_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor2n OUT vdd_absent PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor1p OUT set_b nor_mid PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnor2p nor_mid vdd_absent PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends level_shifter

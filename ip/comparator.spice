* comparator

.subckt comparator ERRP ERRN TRIP TRIN OUT IB VDDA VSS

* summing network
* Each node averages one err input with the opposite triangle input. The four
* resistors are separate instances so they mismatch independently.
XRA1 ERRP SUMA VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, light load on err and tri
XRA2 TRIN SUMA VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; matched to XRA1
XRB1 ERRN SUMB VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; matched to XRA1
XRB2 TRIP SUMB VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; matched to XRA1

* bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA reference
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; 50 uA tail

* preamplifier
XM1 DA SUMA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32 ; low Vt leaves the tail room at 0.9 V, ss, -40 C
XM2 DB SUMB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32 ; matched to XM1
XMDA DA DA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load
XMDB DB DB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load
XMCA DA DB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 ad=0.67 as=0.67 pd=5.18 ps=5.18 ; 1.15 times the diode sets a small hysteresis
XMCB DB DA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 ad=0.67 as=0.67 pd=5.18 ps=5.18 ; matched to XMCA

* gain stage to one output
XMOA X DA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; twice the diode current
XMOB Y DB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to XMOA
XMNY Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNX X Y VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output buffer
XI1N XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI1P XB X VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N OUT XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P OUT XB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator

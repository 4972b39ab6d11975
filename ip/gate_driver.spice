* gate_driver
.subckt gate_driver UP DN GP GN GC PVDD PGND

* input inverters
XIupn up_b UP PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIupp up_b UP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIdnn dn_b DN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIdnp dn_b DN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N gate sense, skewed high so that it trips early
XIsensen n_off GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIsensep n_off GN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* turn-on delays
* Each NAND pulls its enable low through a poly resistor into a MIM cap. The RC spreads less
* over corners and PVDD than the buffers do, so it sets most of the 2 to 4 ns dead time.
* The enables rise through the PMOS alone, so turn-off is not delayed.
XNpn1 p_enable_b GC p_enable_b_stack1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNpn2 p_enable_b_stack1 n_off p_enable_b_stack2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNpn3 p_enable_b_stack2 dn_b p_enable_b_stack3 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNpn4 p_enable_b_stack3 UP p_enable_b_foot PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNpp1 p_enable_b GC PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNpp2 p_enable_b n_off PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNpp3 p_enable_b dn_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNpp4 p_enable_b UP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNp p_enable_b_foot PGND PGND sky130_fd_pr__res_high_po w=0.35 l=4
XCNp p_enable_b PGND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XNnn1 n_enable_b GP n_enable_b_stack1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNnn2 n_enable_b_stack1 GC n_enable_b_stack2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNnn3 n_enable_b_stack2 up_b n_enable_b_stack3 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNnn4 n_enable_b_stack3 DN n_enable_b_foot PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNnp1 n_enable_b GP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNnp2 n_enable_b GC PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNnp3 n_enable_b up_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNnp4 n_enable_b DN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNn n_enable_b_foot PGND PGND sky130_fd_pr__res_high_po w=0.35 l=4
XCNn n_enable_b PGND sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XNcn1 c_enable_b n_off c_enable_b_stack1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNcn2 c_enable_b_stack1 GP c_enable_b_stack2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNcn3 c_enable_b_stack2 up_b c_enable_b_stack3 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNcn4 c_enable_b_stack3 dn_b c_enable_b_foot PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNcp1 c_enable_b n_off PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNcp2 c_enable_b GP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNcp3 c_enable_b up_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNcp4 c_enable_b dn_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRNc c_enable_b_foot PGND PGND sky130_fd_pr__res_high_po w=0.35 l=4
XCNc c_enable_b PGND sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* P gate buffer
XDpn p_enable p_enable_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDpp p_enable p_enable_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XIp1n p_drive1 p_enable PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIp1p p_drive1 p_enable PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XIp2n p_drive2 p_drive1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XIp2p p_drive2 p_drive1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XIp3n GP p_drive2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=4 ad=34.8 as=34.8 pd=122.32 ps=182.32 ; P gate (15 pF) edges under 1.3 ns
XIp3p GP p_drive2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=4 ad=87 as=87 pd=302.32 ps=452.32

* N gate buffer
XDnn n_enable n_enable_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDnp n_enable n_enable_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XIn2n n_drive n_enable PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XIn2p n_drive n_enable PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XIn3n GN n_drive PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=102.32 ps=152.32 ; N gate (6 pF) edges under 1 ns
XIn3p GN n_drive PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=4 ad=72.5 as=72.5 pd=252.32 ps=377.32

* C gate buffer
XDcn c_enable c_enable_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDcp c_enable c_enable_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XIc1n c_drive1 c_enable PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XIc1p c_drive1 c_enable PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XIc2n c_drive2 c_drive1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=2 ad=58 as=58 pd=201.16 ps=401.16
XIc2p c_drive2 c_drive1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=2 ad=116 as=116 pd=401.16 ps=801.16
XIc3n GC c_drive2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1600 l=0.5 nf=10 ad=464 as=464 pd=1605.8 ps=1925.8 ; A and B gates (180 pF) edges under 1.3 ns
XIc3p GC c_drive2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=10 ad=580 as=580 pd=2005.8 ps=2405.8

.ends gate_driver

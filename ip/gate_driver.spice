* gate_driver
.subckt gate_driver UP DN GP GN GC PVDD PGND

* sense N off and both inputs low
XIsensen n_off GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; skewed, n_off rises once GN is near 1 V
XIsensep n_off GN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNidle_n1 idle UP PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small NOR into one gate
XNidle_n2 idle DN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNidle_p1 idle_1 UP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNidle_p2 idle DN idle_1 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* delay each turn-on
* Each NAND's enable falls through a poly resistor into a MIM cap and rises at once, so only
* turn-on is delayed. Its weak pull-ups trip on GC near 1.2 V, and its 6 um pull-up on GP near
* PVDD - 1.2 V, where the switch being released is off.
XNpn1 p_enable_b GC p_enable_b_1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; well below the resistor
XNpn2 p_enable_b_1 n_off p_enable_b_2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNpn3 p_enable_b_2 UP p_enable_b_foot PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNpp1 p_enable_b GC PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, low trip point
XNpp2 p_enable_b n_off PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, low trip point
XNpp3 p_enable_b UP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast turn-off
XRNp p_enable_b_foot PGND PGND sky130_fd_pr__res_high_po w=0.35 l=12
XCNp p_enable_b PGND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XNnn1 n_enable_b GP n_enable_b_1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; well below the resistor
XNnn2 n_enable_b_1 GC n_enable_b_2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNnn3 n_enable_b_2 DN n_enable_b_foot PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNnp1 n_enable_b GP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; high trip point on GP
XNnp2 n_enable_b GC PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, low trip point
XNnp3 n_enable_b DN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast turn-off
XRNn n_enable_b_foot PGND PGND sky130_fd_pr__res_high_po w=0.35 l=10
XCNn n_enable_b PGND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XNcn1 c_enable_b n_off c_enable_b_1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; well below the resistor
XNcn2 c_enable_b_1 GP c_enable_b_2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNcn3 c_enable_b_2 idle c_enable_b_foot PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNcp1 c_enable_b n_off PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, low trip point
XNcp2 c_enable_b GP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; high trip point on GP
XNcp3 c_enable_b idle PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast turn-off
XRNc c_enable_b_foot PGND PGND sky130_fd_pr__res_high_po w=0.35 l=8.5
XCNc c_enable_b PGND sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* drive the P gate
* Wide stages are m copies of a two-finger unit, so each copy keeps its own body resistors.
XIp1n p_drive p_enable_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; light load on the delay node
XIp1p p_drive p_enable_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XIp2n GP p_drive PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=2 m=2 ad=8.7 as=8.7 pd=31.16 ps=61.16 ; P gate (15 pF) falls in about 2 ns
XIp2p GP p_drive PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=2 m=3 ad=14.5 as=14.5 pd=51.16 ps=101.16 ; and rises in about 1.2 ns

* drive the N gate
XIn1n n_drive1 n_enable_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; light load on the delay node
XIn1p n_drive1 n_enable_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XIn2n n_drive2 n_drive1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; fan-out of four
XIn2p n_drive2 n_drive1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XIn3n GN n_drive2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=2 m=2 ad=7.25 as=7.25 pd=26.16 ps=51.16 ; N gate (6 pF) edges near 0.8 ns
XIn3p GN n_drive2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 m=3 ad=11.6 as=11.6 pd=41.16 ps=81.16

* drive the A and B gates
XIc1n c_drive1 c_enable_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; light load on the delay node
XIc1p c_drive1 c_enable_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XIc2n c_drive2 c_drive1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; fan-out of four
XIc2p c_drive2 c_drive1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XIc3n c_drive3 c_drive2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 m=4 ad=11.6 as=11.6 pd=41.16 ps=81.16 ; fan-out of five
XIc3p c_drive3 c_drive2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 m=10 ad=11.6 as=11.6 pd=41.16 ps=81.16
XIc4n GC c_drive3 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 m=20 ad=11.6 as=11.6 pd=41.16 ps=81.16 ; A and B gates (180 pF) edges near 1.3 ns
XIc4p GC c_drive3 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 m=40 ad=0 as=11.6 pd=0 ps=81.16 ; strong, GC leaves the 1.2 V trip point early at PVDD 3.0 V

* model the GC drain junction
* OUT's edge lifts GC up to 1 V above PVDD through A's gate oxide, so XIc4p's 464 um2 drain is
* modelled by this PNP's emitter alone, as in power_stage.
XQc PGND PVDD GC sky130_fd_pr__pnp_05v5_W3p40L3p40 m=40

.ends gate_driver

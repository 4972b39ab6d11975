* power_stage
.subckt power_stage GP GN GC OUT PVCM PVDD PGND

* Wide devices are m copies of a two-finger unit. The kit's BSIM4 cards use rbodymod=1 with
* fixed 50 ohm body resistors per instance, so one instance with hundreds of fingers would put
* its whole well current through 50 ohm and its internal body node would swing volts away
* from its terminal when OUT slews.

* switch OUT to the rails
XP out_die GP pvdd_die pvdd_die sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 m=40 ad=0 as=58 pd=0 ps=401.16 ; 0.57 ohm at ss, -40 C, metal included
XN out_die GN pgnd_die pgnd_die sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=2 m=14 ad=58 as=58 pd=201.16 ps=401.16 ; 0.57 ohm at ss, -40 C, metal included

* switch OUT to PVCM
* A and B meet at their sources, and both wells sit on that node (MID). While the pair conducts,
* its p+ drains stand at most its own drop above the wells; while it is off, MID rests a junction
* below the higher of OUT and PVCM, and each drain junction blocks one way. OUT falling below PGND
* in a dead time reverse-biases OUT's junction, so MID stays near PVCM and drives A from GC.
* Each device carries about 0.5 ohm at PVDD 3.0 V, ss, -40 C and 125 C, where its gate drive is
* only PVCM.
XA out_die GC MID MID sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 m=250 ad=0 as=58 pd=0 ps=401.16
XB PVCM GC MID MID sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 m=250 ad=0 as=58 pd=0 ps=401.16

* model the p+ drains as substrate PNPs
* Each p+ drain is the emitter of the vertical PNP in its well, one 11.56 um2 unit per m
* (2320 um2 for P, 14500 um2 for A and for B). The PNP carries that junction's current and
* charge, so the BSIM drain area of P, A and B is zero and the junction is not counted twice.
XQP PGND pvdd_die out_die sky130_fd_pr__pnp_05v5_W3p40L3p40 m=201
XQA PGND MID out_die sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1254 ; A's drain on OUT, in the MID well
XQB PGND MID PVCM sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1254 ; B's drain on PVCM, in the MID well

* add the on-chip metal of the power paths (estimates)
* Straps from the switch arrays to the pads, top metal, before the bond wire.
Rout_metal out_die OUT 0.015
Rpvdd_metal pvdd_die PVDD 0.01
Rpgnd_metal pgnd_die PGND 0.01

* decouple the die's rails beside the leg
* The gate drivers draw their edge charge and the legs their commuting load current from here,
* not through the package, whose PVDD and PGND pins put 2 nH in the loop and PVCM's pin 2 nH more.
* Each leg carries half of the decoupling. The metal-3 and metal-4 MIM capacitors of each pair are
* stacked on one footprint (0.25 mm2 for PVDD, 0.12 mm2 for PVCM, per leg).
XCrail pvdd_die pgnd_die sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275 ; 0.5 nF, 1 nF with the other leg
XCdamp pvdd_die damp sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=275 ; 0.5 nF more, through
XRdamp damp pgnd_die sky130_fd_pr__res_generic_po w=24 l=1 ; 2 ohm, 1 ohm with the other leg: near the pins' sqrt(L/C), which damps their ringing
XCmid_low PVCM mid_low sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=138 ; 0.25 nF, the charge of the A and B gates returns through PVCM
XRmid_low mid_low pgnd_die sky130_fd_pr__res_generic_po w=24 l=1 ; 2 ohm, near sqrt(L/C) of the PVCM pin against these capacitors
XCmid_high PVCM mid_high sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=138 ; 0.25 nF, PVCM held to both rails
XRmid_high mid_high pvdd_die sky130_fd_pr__res_generic_po w=24 l=1 ; 2 ohm

.ends power_stage

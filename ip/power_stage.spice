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
* Each device carries about 0.55 ohm at PVDD 3.0 V, ss, -40 C, where its gate drive is only PVCM.
XA MID GC out_die out_die sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 m=250 ad=0 as=58 pd=0 ps=401.16
XB MID GC PVCM PVCM sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 m=250 ad=0 as=58 pd=0 ps=401.16

* model the p+ drains as substrate PNPs
* Each p+ drain is the emitter of the vertical PNP in its well, one 11.56 um2 unit per m
* (2320 um2 for P, 14500 um2 for A and for B). The PNP carries that junction's current and
* charge, so the BSIM drain area of P, A and B is zero and the junction is not counted twice.
XQP PGND pvdd_die out_die sky130_fd_pr__pnp_05v5_W3p40L3p40 m=201
XQA PGND out_die MID sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1254
XQB PGND PVCM MID sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1254

* add the on-chip metal of the power paths (estimates)
* Straps from the switch arrays to the pads, top metal, before the bond wire.
Rout_metal out_die OUT 0.015
Rpvdd_metal pvdd_die PVDD 0.01
Rpgnd_metal pgnd_die PGND 0.01

.ends power_stage

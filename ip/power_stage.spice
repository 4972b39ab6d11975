* power_stage
.subckt power_stage GP GN GC OUT PVCM PVDD PGND

* high side
XP OUT GP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=7600 l=0.5 nf=76 ad=2204 as=2204 pd=7644 ps=7844 ; 0.57 ohm at ss, -40 C
XN OUT GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2800 l=0.5 nf=28 ad=812 as=812 pd=2816 ps=3016 ; 0.54 ohm at ss, -40 C

* common-mode pair
* Each device carries about 0.55 ohm at PVDD 3.0 V, ss, -40 C, where its gate drive is only PVCM.
XA MID GC OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=50000 l=0.5 nf=500 ad=14500 as=14500 pd=50290 ps=50490
XB MID GC PVCM PVCM sky130_fd_pr__pfet_g5v0d10v5 w=50000 l=0.5 nf=500 ad=14500 as=14500 pd=50290 ps=50490

* substrate PNPs
* The p+ drains are emitters of the vertical PNP in their wells, one 11.56 um2 unit per m.
XQP PGND PVDD OUT sky130_fd_pr__pnp_05v5_W3p40L3p40 m=191
XQA PGND OUT MID sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1254
XQB PGND PVCM MID sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1254

.ends power_stage

* bias

.subckt bias VREF VCM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 VDDA VSS

* amplifier tail, biased from a resistor so the block has no zero-current state
XRT VDDA TB VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; about 4 uA at 1.62 V
XMT TB TB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail reference
XMT2 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 uA tail

* error amplifier, VREF on a gate only
XMA G VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low gm keeps the loop slow
XMB D N TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMA
XML1 D D VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low Vt keeps XMA out of triode
XML2 G D VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XML1

* compensation on the gate line
XCG VDDA G sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, with 11 gates sets the dominant pole

* reference current VREF/R into a 120 kohm string, VCM at the 3/4 tap
XMP N G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; saturated with 0.42 V across it
XR1 N VCM VSS sky130_fd_pr__res_high_po w=0.35 l=29.2 ; 30 kohm units
XR2 VCM R2 VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
XR4 R3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.2

* output mirror, one device per output
XO1 IB1 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO2 IB2 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO3 IB3 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO4 IB4 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO5 IB5 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO6 IB6 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO7 IB7 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO8 IB8 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO9 IB9 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP
XO10 IB10 G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; copy of XMP

.ends bias

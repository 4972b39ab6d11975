* ota

.subckt ota INP INN OUTP OUTN VCM IB VDDA VSS

* bias and tail
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 ; 10 uA reference, W/L 4 like every NMOS mirror
XM5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 nf=6 ad=6.96 as=9.28 pd=54.96 ps=73.28 ; 30 uA tail

* input pair
XM1 XP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; weak inversion keeps Vgs low for 0.85 V CM
XM2 XN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to XM1

* first stage loads on the common-mode control
XM3 XP CMB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 17.5 uA, long for gain
XM4 XN CMB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; matched to XM3

* bleed sinks
* With the outputs low and tied back to the inputs (reset, power-up) the input pair is off
* and the loads are shut by the common-mode amplifier, a stable dead state. A small fixed
* sink on each first-stage output turns the second stage on and removes it.
XM10 XP IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA
XM11 XN IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA

* second stage
XM6 OUTP XP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 ; 60 uA at low Vsg, so XP stays high
XM7 OUTN XN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=90 l=1.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 ; matched to XM6
XM8 OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=4 nf=12 ad=13.92 as=16.24 pd=109.92 ps=128.24 ; 60 uA sink, long for gain
XM9 OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=4 nf=12 ad=13.92 as=16.24 pd=109.92 ps=128.24 ; matched to XM8

* Miller compensation
XCCP XP ZP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF, unity gain near 25 MHz
XCCN XN ZN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; matched to XCCP
XRZP ZP OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=4 ; zero near the output pole
XRZN ZN OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=4 ; matched to XRZP

* output common-mode sense
XRSP OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=730 ; 800 kohm, light load on the outputs
XRSN OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=730 ; matched to XRSP
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; feedforward past the sense resistors
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; matched to XCSP

* common-mode amplifier
XMC5 CTAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=36.64 ps=54.96 ; 20 uA tail
XMC1 CMB CMS CTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; short for a fast common-mode loop
XMC2 CMR VCM CTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; matched to XMC1
XMC3 CMB CMB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, XM3 and XM4 are 1.75 times
XMC4 CMR CMR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; balances XMC3

.ends ota

* tc_comparator

.subckt tc_comparator INP INN CLK AZ OUT IB VDDA VDD VSS

* delay clock
* The strobe comes about 8 ns after CLK rises. By then the replica's charge
* switch has opened and the preamplifier has settled on a frozen input, so
* the slope of the input adds no error.
XCK1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRCK CLKB CLKR VSS sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm with the cap below
XCCK CLKR VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* delay auto-zero
XAZ1N AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAZ1P AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRAZ AZB AZR VSS sky130_fd_pr__res_high_po w=0.35 l=400 ; about 50 ns with the cap below
XCAZ AZR VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* order switch phases
* Two skewed inverters read the slow AZR ramp at about 0.35 and 0.65 of VDD.
* The input select opens early and closes late, the input short closes late
* and opens early, so INP and INN are never joined. The select opens about
* 20 ns after AZ rises, once the latch has decided, because its charge
* injection moves GP by some 30 mV.
XSHN SHORT AZR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-down, low threshold
XSHP SHORT AZR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBN SELECTB AZR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBP SELECTB AZR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong low-Vt pull-up, high threshold
XSLN SELECT SELECTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSLP SELECT SELECTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate latch clock
* The latch is reset only while CLK is low and the input select is closed,
* late in each charge, and evaluates when CLK rises at the end of it. EN then
* stays high through the reset period that follows, so the latch itself holds
* the decision, and it holds the last one for good once AZ stays high.
XENPC EN CLKR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strobe edge
XENPS EN SELECT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENNC EN CLKR ENM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENNS ENM SELECT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select input
* While AZ is high both preamplifier gates sit on INN, so the stage outputs
* carry only their own offset, which the coupling caps store.
XSEL GP SELECT INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inputs stay below 0.8 V
XSHORT GP SHORT INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA reference, also the latch input level
XMT1 TAIL1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; 20 uA
XMT2 TAIL2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 ; 40 uA

* first stage
XM1P O1N GP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; weak inversion, low Vgs at 0.75 V input
XM1N O1P INN TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 ; matched to XM1P
XL1P O1N O1N VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gain near 4, sub-ns pole
XL1N O1P O1P VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
XM2P O2N O1P TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XM2N O2P O1N TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XL2P O2N O2N VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL2N O2P O2P VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* store offset
* Each latch input reaches the IB level through two switches in series. The
* one on AZ, next to the latch, opens first, before any input switch moves.
* Its partner closes with SELECTB, once the latch has decided, and from then
* holds both latch inputs together, so the charge that the opening select
* puts on GP never pushes against the held decision.
XCOP O2P LP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, 20 times the latch gate
XCON O2N LN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSSP LPS SELECTB IB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSSN LNS SELECTB IB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSAP LP AZ LPS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSAN LN AZ LNS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch
* The caps on QN and QP stretch the regeneration over a few nanoseconds.
* With a faster latch, a 20 ns time step in a whole-driver run can land a
* decided latch in its opposite state.
XLT TS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; moderate tail current
XLIP DP LP TS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIN DN LN TS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNP QN QP DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN QP QN DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP QN QP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPN QP QN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQP QN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRQN QP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRDP DP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; no memory of the last decision
XRDN DN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCQN QN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF
XCQP QP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* buffer decision
* A dummy inverter on QP gives both latch outputs the same load.
XOBN OUT QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOBP OUT QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XODN QPB QP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XODP QPB QP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends tc_comparator

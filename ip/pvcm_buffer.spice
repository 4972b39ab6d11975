* pvcm_buffer
* The buffer senses its own pin. Its amplifier is the cell pvcm_buffer_core, whose sensing input
* has a port of its own, so that pvcm_loop can open the loop there.
.subckt pvcm_buffer PVCM PVDD PGND
Xcore PVCM PVCM PVDD PGND pvcm_buffer_core
.ends pvcm_buffer

.subckt pvcm_buffer_core PVCM SENSE PVDD PGND

* PVDD/2 reference
XRtop PVDD reference PGND sky130_fd_pr__res_high_po w=0.35 l=600
XRbottom reference PGND PGND sky130_fd_pr__res_high_po w=0.35 l=600

* bias core
XMcore1 bias_n bias_n PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore2 bias_p bias_n core_source PGND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; four units, sets the beta-multiplier ratio
XRcore core_source PGND PGND sky130_fd_pr__res_high_po w=0.35 l=40
XMcore3 bias_n bias_p PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcore4 bias_p bias_p PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up
* The long PMOS stack (under 1 uA) pulls start_up high only while the core carries no current.
XMstart1 start_stack1 PGND PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart2 start_stack2 PGND start_stack1 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart3 start_up PGND start_stack2 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart4 start_up bias_n PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstart5 bias_p start_up PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier
XMtail tail bias_n PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMinp mirror SENSE tail PGND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMinn high reference tail PGND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload1 mirror mirror PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMload2 high mirror PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The resistor sets the first stage's dc gain. 8 Mohm holds PVCM within about 20 mV at 20 mA.
XRgain high lag_h PGND sky130_fd_pr__res_high_po w=0.35 l=1500
XRgain2 lag_h mirror PGND sky130_fd_pr__res_high_po w=0.35 l=6500

* lag compensation
* The 1 uF capacitor sets the dominant pole, and the crossover rises with the output devices'
* transconductance, 20 to 60 times from no load to 20 mA. Above about 5 kHz each output gate
* node sees 1.5 Mohm instead of its dc impedance, so its gain falls, and at 20 mA the crossover
* stays below the gate nodes' own poles. The dc gain, and with it the accuracy, is unchanged.
XClag_h lag_h mirror sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 ; 29 pF, 8 Mohm falls to 1.5 Mohm from 0.8 to 4.5 kHz
XRlag_l low lag_l PGND sky130_fd_pr__res_high_po w=0.35 l=1500 ; the NMOS gate has no dc resistor of its own
XClag_l lag_l PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 ; 29 pF, zero at 3.7 kHz with 1.5 Mohm

* class-AB control
XMsource high bias_p PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMfloat_p low gate_p high PVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfloat_n high gate_n low PGND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink low bias_n PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* translinear references
XMref_n1 ref_n1 ref_n1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; one tenth of the output NMOS
XMref_n2 gate_n gate_n ref_n1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfeed_n gate_n bias_p PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMref_p1 ref_p1 ref_p1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=2 ad=34.8 as=34.8 pd=121.16 ps=241.16 ; one tenth of the output PMOS
XMref_p2 gate_p gate_p ref_p1 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfeed_p gate_p bias_n PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
* Both devices are m copies of a two-finger unit, so each copy keeps its own body resistors.
XMout_p PVCM high PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=2 m=6 ad=58 as=58 pd=201.16 ps=401.16 ; sources 20 mA at PVDD 3.0 V, ss, -40 C
XMout_n PVCM low PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=75 l=0.5 nf=2 m=2 ad=21.75 as=21.75 pd=76.16 ps=151.16 ; sinks 20 mA at PVDD 3.0 V, ss, -40 C

.ends pvcm_buffer_core

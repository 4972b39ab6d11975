* level_shifter
.subckt level_shifter IN OUT VDD PVDD VSS PGND

* invert the input
XMinvn in_b IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvp in_b IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set and reset the latch
* Both pull-downs have their sources on PGND and their gates on IN and in_b, so no latch
* current ever reaches IN. Each is two units of 0.5/0.5, and the detector below copies one.
XMset set_b IN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 m=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; twice the latch current down to VDD 1.29 V at ss, -40 C, PVDD 5.5 V
XMreset set in_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 m=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; matches XMset

* hold the latch
* A long PMOS with its gate on PGND limits the latch current, so the pull-downs win with
* margin while the switching nodes carry only the small cross-coupled gates.
XMlimit1 feed_b PGND PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 13 uA at ff, -40 C, PVDD 5.5 V
XMload1 set_b set feed_b PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlimit2 feed PGND PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches XMlimit1
XMload2 set set_b feed PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detect a missing VDD
* Eight latch branches in series pull vdd_absent up with an eighth of the latch current, and
* eight copies of one pull-down unit in series pull it down from VDD. The detector then
* trips where one unit carries the latch current, so the pair of units in XMset or XMreset
* still has twofold margin. Its 0.2 to 1.7 uA is the only static current from PVDD.
XMpull1 pull1 PGND PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull2 pull2 PGND pull1 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull3 pull3 PGND pull2 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull4 pull4 PGND pull3 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull5 pull5 PGND pull4 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull6 pull6 PGND pull5 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull7 pull7 PGND pull6 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull8 pull8 PGND pull7 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull9 pull9 PGND pull8 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull10 pull10 PGND pull9 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull11 pull11 PGND pull10 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull12 pull12 PGND pull11 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull13 pull13 PGND pull12 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull14 pull14 PGND pull13 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull15 pull15 PGND pull14 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull16 vdd_absent PGND pull15 PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsense1 vdd_absent VDD sense1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsense2 sense1 VDD sense2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsense3 sense2 VDD sense3 PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsense4 sense3 VDD sense4 PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsense5 sense4 VDD sense5 PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsense6 sense5 VDD sense6 PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsense7 sense6 VDD sense7 PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsense8 sense7 VDD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* square up the detector
XMabsn absent_b vdd_absent PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, little crowbar while vdd_absent moves
XMabsp absent_b vdd_absent PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMforcen force absent_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMforcep force absent_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clear the latch while VDD is missing
XMclear set force PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; full PVDD gate drive, far above the latch current

* gate the latch with the detector
* OUT rises from the falling set_b, and falls once set_b has risen past this NOR's low
* trip point or once force is asserted, whatever state the latch holds.
XMgaten drive set_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; strong against the series pull-up, trips low
XMforcen2 drive force PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMforcep2 gate_mid force PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgatep drive set_b gate_mid PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer the output
XMbufn drive_b drive PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufp drive_b drive PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.58 ps=6.58
XMoutn OUT drive_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate_driver input, about 75 fF
XMoutp OUT drive_b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; equal edges

.ends level_shifter

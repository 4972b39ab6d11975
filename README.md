# ketlev

ketlev is a three-level filterless class-D speaker driver for SKY130. It delivers 0.5 W into a
16 ohm speaker from a 5.0 V bridge supply, for the chime and warning output of an automotive
cluster or body-controller chip. It works from PVDD 3.0 to 5.5 V, with 1.8 V supplies of 1.62 to
1.98 V, over -40 to 125 C.

A two-level bridge slams both outputs from rail to rail. ketlev adds four common-mode switches
that short both outputs to a regulated mid-rail PVCM, so the output common mode stays at PVDD/2
in every state and the differential step halves. An idle channel of a matched part rests shorted;
a part with offset passes short bursts of pulses at zero input (see Results).

```
 INP,INN --Rin--+                            +-- err - tri -> comparator -> C1  --+
                |-> integ1 -> integ2 -> err -|                                    |-> mod_logic --H,L--> level_shifter x4
 OUTP,OUTN -Rfb-+                            +-- err + tri -> comparator -> C2N --+              HOLD      |
 CLK, VREF, PVDD --> carrier (tri) ----------+                                         gate_driver x2 -> power_stage x2 -> OUTP,OUTN
 VREF -> bias (VCM, bias currents) -> every VDDA block       pvcm_buffer (PVDD/2) -> PVCM, 1 uF off chip ---^
 CLK, RST_N -> tc_search (RTL) -> TC_CHARGE, TC_RESET -> tc_replica -> TC_CMP;  TRIM[3:0] -> banks of integ1, integ2, carrier, tc_replica
```

The loop filter output err is compared with the triangle and with its inverse. Above both the
bridge is in State 1 (OUTP high, OUTN low), below both in State 2, and between them in State 3,
where both outputs sit on PVCM. The carrier's peak follows PVDD/10, so the modulator gain is 10 at
every PVDD and the loop is designed once. At start-up `tc_search` trims the capacitor banks of both
integrators, the carrier and the replica to the clock period.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| INP, INN | input | VDDA | audio input, common mode 0.9 V, full scale 1.0 V differential peak |
| OUTP, OUTN | output | PVDD | bridge outputs to the speaker |
| PVCM | inout | PVDD | mid-rail, 1 uF to PGND off chip |
| PVDD, PGND | supply | 3.0 to 5.5 V | bridge, gate drivers, level-shifter outputs, PVCM buffer, carrier feed-forward |
| VDDA | supply | 1.62 to 1.98 V | loop filter, carrier, comparators, bias, replica |
| VDD, VSS | supply | 1.62 to 1.98 V | logic and level-shifter inputs; VSS is also the analog ground |
| VREF | input | 1.2 V | reference, 1 kohm source impedance |
| CLK | input | VDD | 1 MHz clock, duty 45 to 55 % |
| RST_N | input | VDD | held low until the supplies and PVCM have settled, with CLK running: the carrier centres itself from a running clock, and from a stopped one takes longer than the search, so a clock started at the release leaves HOLD onto an off-centre carrier and the output shows a transient. Its release starts the search; the code is then held until RST_N falls again |
| DONE, TRIM[3:0] | output | VDD | search finished, and the code found |

The analog top `ketlev` (`ip/ketlev.spice`) and the search logic `tc_search` meet at HOLD,
T0 to T3, TC_CHARGE, TC_RESET and TC_CMP.

## Results

The figures below come from a fresh-clone run of `.ci/run` on commit b1fe2c6 on 2026-12-21 (8
cores, empty HOME). Every bench that contains `integ1` simulates its extracted layout (capacitance
only, parallel fingers merged); the other blocks are schematics with estimated wire loads. The
real-number model is not built yet, so the model rows are open. Rows that are not met are listed
with their reasons in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Quiescent current, zero input, matched driver | at most 3 mA | 1.19 mA |  |  |  | met |
| Efficiency at 0.4 W, PVDD 5.0 V | at least 75 % | 85.5 % | 83.4 % | 87.1 % | 87.7 % | met |
| Load power of the efficiency run | 0.35 to 0.45 W | 0.397 W | 0.396 W | 0.396 W | 0.396 W | met |
| Gain at 20 kHz and 50 mW, PVDD 3.0 and 5.5 V | 11.5 to 12.5 dB | 12.12, 12.08 dB | 12.12, 12.08 dB | 12.11, 12.08 dB | 12.12, 12.09 dB | met |
| Output common mode per switching period at 0.4 W | within 100 mV | 11.3 mV | 9.3 mV | 17.3 mV | 16.8 mV | met |
| Output common mode per switching period at 50 mW, PVDD 3.0 V (`signoff sim` at tt and ss_hot, see below) | within 100 mV | 24.9 mV | 29.8 mV | | | met where run |
| Efficiency over the same 50 mW tone, PVDD 3.0 V, load over all supplies (stretch: the specification's 75 % is at 0.4 W) | 75 %, gates nothing | 78.4 % | 76.1 % | | | met where run |
| Time constant after the search (extracted `integ1`), searched and measured at the same corner; the code is held after the search, and a part searched at -40 C and used at 125 C is outside 8 % (no bench yet, see Search timing) | at most 8 % | 1.96 % | 4.21 % | 1.15 % | 1.11 % | met at one temperature |
| Time constant, 30 mismatch samples | at most 8 % | 1.38 to 2.48 % | | | | met |
| Load power at 20 kHz, 0.4 W input (main_typ, main) | 0.35 to 0.45 W | 0.389 W | 0.388 W | 0.388 W | 0.388 W | met |
| Small-step overshoot, PVDD 3.0 and 5.5 V | at most 25 % | 8.1, 5.7 % | 6.8, 12.3 % | 8.6, 21.1 % | 4.0, 14.1 % | met |
| Differential phase margin, worst amplifier, the carrier's servo included | at least 60 deg | 72.9 deg | 74.4 deg | 71.8 deg | 68.1 deg | met |
| Common-mode phase margin, worst amplifier | at least 45 deg | 62.3 deg | 67.7 deg | 74.5 deg | 58.1 deg | met |
| Class-D loop margin and crossover (AC estimate, 40 ns delay) | at least 60 deg; 250 to 400 kHz | 68.0 deg; 287 to 306 kHz | 68.3 deg; 284 to 303 kHz | 69.2 deg; 285 to 304 kHz | 66.2 deg; 291 to 310 kHz | met |
| Class-D loop gain at 20 kHz (AC estimate) | at least 30 dB | 33.2 dB | 31.1 dB | 31.8 dB | 35.5 dB | met |
| PVCM buffer phase margin at no load and 20 mA either way, PVDD 3.0 and 5.5 V (`signoff sim`, see below) | at least 45 deg | 65.8, 66.5 deg | 67.7, 65.6 deg | 63.5, 60.7 deg | 65.2, 66.6 deg | met |
| Start-up to settled PVCM and common modes (`signoff sim`, see below) | at most 500 us | 66.6 us | 90.7 us | 67.3 us | 53.3 us | met |
| Search logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | met |
| Setup and hold slack, 5 % derate; routing violations | at least 0 ns; 0 | 298.08, 0.16 ns; 0 | | | | met |
| Differential output, VDD late, VDDA lost, VDD sagged with a leg high | at most 50 mV | 0.0, 2.7, 21.1 mV | 0.0, 3.4, 13.4 mV | 0.0, 4.2, 3.6 mV | 0.0, 2.3, 34.5 mV | met |
| Output before the supply faults, 0.3 V in; output with a leg held | 900 to 1500 mV; at least 2700 mV | 1197, 4537 mV | 1206, 4439 mV | 1205, 4592 mV | 1192, 4606 mV | met |
| Bridge edges in 10 us at zero input, matched driver (`dc_rest`, 1.25 ns step) | 0 | 0 | 0 | 0 | 0 | met |
| Quiescent current, three mismatch samples, whose bridges pass bursts of pulses at zero input (see below) | at most 3 mA | 1.95, 1.51, 1.69 mA | | | | met |
| Output offset before any trim, matched driver; three mismatch samples | reported | 0.0 mV; -9.1, 8.6, 3.6 mV | 0.0 mV | 0.0 mV | 1.9 mV | reported |
| Recovery after a 6 dB overdrive (CI run of 719142a) | at most 5 us | 4.25 us | 6.8 us | 8.75 us | 5.25 us | missed at ss_hot, ss_cold and ff_cold |
| Summing nodes in the overdrive and its recovery, read over the whole window whether or not the output settles (CI run of 719142a) | 0.85 to 1.35 V | 0.92 to 1.24 V | 0.92 to 1.25 V | 0.89 to 1.31 V | 0.93 to 1.24 V | met |
| Level shifter output with its input low, PVDD 3.0 and 5.5 V | at most 0.5 V | 0.05, 0.11 V | 0.06, 0.11 V | 0.05, 0.10 V | 0.05, 0.10 V | met |
| VDD detector margin, PVDD 3.0 and 5.5 V | at least 0 mV | 100, 193 mV | 100, 198 mV | 97, 190 mV | 102, 193 mV | met |
| Filter output for a 3.5 ns pulse; width of 9 and 20 ns pulses | at most 0.5 V; within 1 ns | 1.1 mV; 9.22, 20.26 ns | 1.3 mV; 9.24, 20.45 ns | 0.9 mV; 9.04, 20.22 ns | 0.8 mV; 9.14, 20.14 ns | met |
| Filter width of a 5 ns pulse | 4 to 6 ns | dropped | dropped | dropped | 5.01 ns | missed |
| Carrier peak over PVDD/10 at code 6, PVDD 3.0 and 5.5 V | 0.65 to 1.45 | 0.99, 0.99 | 0.70, 0.69 | 0.78, 0.78 | 1.38, 1.39 | met |
| Carrier centre at CLK duty 45 and 55 % | within 20 mV | -0.27, 0.36 mV | -1.19, 1.45 mV | -0.58, 0.75 mV | -0.11, 0.19 mV | met |
| Summing nodes with the bridge held clipped (integ1, integ2) | 0.85 to 1.35 V | 1.18 to 1.24, 0.91 to 0.97 V | 1.16 to 1.24, 0.92 to 0.95 V | 1.10 to 1.33, 0.88 to 0.93 V | 1.17 to 1.25, 0.92 to 1.02 V | met |
| PVCM while sourcing 20 mA, PVDD 3.0 and 5.5 V | within 20 mV | -22.6, -14.7 mV | -28.4, -19.0 mV | -18.5, -11.2 mV | -18.9, -11.8 mV | missed at PVDD 3.0, tt and ss_hot |
| Largest gate-to-source or gate-to-body voltage of any g5v0d10v5 device, bridge in its package, PVDD 3.0 and 5.0 V; at 5.5 V reported (`signoff sim`, see below) | at most 5.5 V | 3.55, 5.56; 6.06 V | 3.44, 5.54; 6.07 V | 3.58, 5.60; 6.10 V | 3.59, 5.60; 6.10 V | missed at PVDD 5.0 V |
| The same in the whole driver at 0.4 W, PVDD 5.0 V, on a 1 ns step (`driver_gate`, `signoff sim` at tt; XIsensep of the P leg's gate driver, GN to die PVDD) | at most 5.5 V | 5.52 V | | | | missed; the other corners not run |
| The same on `tone_400mw`'s 5 ns step, which does not resolve the gate drivers' stack nodes (tt: `signoff sim`; the other corners: CI run of bfa25c1, before the common-mode pair's change) | at most 5.5 V | 9.32 V | 7.87 V | 8.51 V | 9.09 V | missed |
| Die PVDD to PGND over PVDD, PVDD 3.0, 5.0 and 5.5 V (`signoff sim`) | 0.9 to 1.1 | 0.95 to 1.05 | 0.95 to 1.05 | 0.95 to 1.06 | 0.95 to 1.05 | met |
| Die PVDD to PGND at PVDD 5.5 V (`signoff sim`) | at most 6.0 V | 5.80 V | 5.77 V | 5.76 V | 5.80 V | met |
| Die PGND from die VSS, PVDD 3.0, 5.0 and 5.5 V (`signoff sim`) | at most 0.2 V | 0.07, 0.16, 0.18 V | 0.07, 0.15, 0.17 V | 0.09, 0.13, 0.15 V | 0.08, 0.16, 0.18 V | met |
| Shifter and gate driver edges without an input edge, bridge in its package (`signoff sim`) | 0 | 0 | 0 | 0 | 0 | met |
| Highest forward voltage of a common-mode switch's drain over its well while the pair is on, PVDD 3.0, 5.0 and 5.5 V (`signoff sim`) | at most 0.4 V | 0.27, 0.29, 0.30 V | 0.25, 0.30, 0.31 V | 0.28, 0.28, 0.29 V | 0.26, 0.27, 0.27 V | met |
| Output power at 1 % THD+N, THD+N at 0.1 W, model agreement | | | | | | not built |
| Area of the drawn first integrator; the die's decoupling in the two legs (stacked MIM, from the netlist, not drawn) | reported | 114,149 um2; 0.74 mm2 | | | | reported |

At zero input a matched driver rests in State 3 with no bridge edge (`dc_rest`). A part with
offset must hold a DC output equal to its output offset, which needs pulses shorter than the
minimum-width filters pass, so its bridge passes bursts of pulses every few carrier periods, and
each burst adds switching current. In the `.ci/run` of commit 7fa863b the three mismatch samples
of `dc_idle`, with output offsets of -10.0, 10.4 and 8.2 mV, made 12, 12 and 30 bridge edges in
10 us and drew 1.61, 1.58 and 2.15 mA, against no edge and 1.25 mA in the matched `dc_rest`.
`dc_idle` counts on the 5 ns step, which is not shown converged for the edge count; a sample with
more offset or more bursts than these three may exceed 3 mA, and no more samples have been run.

The PVCM buffer's margin and the start-up rows come from `signoff sim` runs of `pvcm_loop` and
`startup` at the four corners on 2026-12-21, after the lag network went into the buffer. The package
rows come from `signoff sim` runs of `bridge_package` at the four corners and of `driver_gate` at tt
on 2026-12-22, and the two 50 mW rows from `signoff sim` runs of `tone_50mw` on its 1.25 ns step at
PVDD 3.0 V at tt and ss_hot on 2026-12-22, all with the common-mode pairs joined at their sources
and wells; CI judges the 50 mW rows at every corner and at PVDD 5.5 V as well. The 5 ns gate row at
tt comes from a `signoff sim` run of `tone_400mw` on 2026-12-22, which read 34.2 mV of output common
mode at 0.4 W. The two overload rows come from the `.ci/run` of commit 719142a, on the present
circuit. The other rows come from the CI run of b1fe2c6, whose whole-driver benches had
neither the lag network, nor the package's inductance and decoupling, nor the common-mode pairs as
they are now. `pvcm_loop` opens the buffer's loop at its sensing input with no load and with 20 mA
sourced and sunk, and gives the worst of the three; the margin is least sourcing at ss_cold, PVDD
5.5 V.

The NAND stacks of the gate drivers have inner nodes that only junctions and overlap capacitance
hold, and they need a 1 ns step. On the 5 ns step of `tone_400mw` a charge error below the
solver's tolerance moves them by volts, and that bench's gate reading (9.32 V at tt, between the
gate and the source of XNcn2 inside a stack) is the solver's. `driver_gate` runs the same tone on
a 1 ns step up to 44 us, past its first negative peak, and read 5.52 V at tt, with XIsensep of the
P leg's driver, whose gate is GN and whose source is die PVDD, as the worst pair. The 1 ns run is
at tt only.

The small-step overshoot is the output averaged over one carrier period. At ss_cold and PVDD 5.5 V
it follows a wander of the per-period output after the step that a 5 ns step does not resolve, so
`tone_50mw` caps its step at 1.25 ns: with the present circuit that corner read 31.8 % on the 5 ns
step (the `.ci/run` of commit d95cf28), and 7.3, 8.6 and 7.6 % on 2.5, 1.25 and 0.625 ns (`signoff
sim`, 2026-12-22; `doc/failures.md`). `layout/core.sh` writes the extracted capacitors in one fixed
order, and two extractions gave the same netlist, but another machine's floating point may move this
figure.

The bridge edges at zero input are counted in `dc_rest` on a 1.25 ns step, because on `dc_load`'s
5 ns step one comparator of the resting pair could switch a step before its twin. `dc_load`
printed 42 edges and 2.85 mA at ff_cold from such false pulses, against 0 edges and 1.38 mA in
`dc_rest`.

The drawn integrator passes `signoff/core.toml` (Magic and KLayout DRC with no error, netgen LVS
match, feedback gain 12.03 dB on the extraction at tt, ss_cold and ff_cold), and its
planted layout fault is caught by LVS.

## Setting up

You need the tools below on your PATH and the sky130A PDK under `$PDK_ROOT`. Then two commands
run the main job and the tests:

```
make typ
make test
```

`make typ` runs the whole-driver benches at the typical corner. `make test` runs the measurement
tests, draws and checks the first integrator, and then runs the project's sign-off, `signoff run`,
on `signoff/core.toml` and `signoff/ketlev.toml`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every item that failed is on the list in `signoff/pending`, which gives
the reason for each.

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every row of the specification, at every corner, and of the drawn integrator |
| ngspice 45 with XSPICE `d_cosim` | every bench |
| Icarus Verilog (`iverilog`, `vvp`, `ivlng`) | the search logic, cosimulated and in its own testbench |
| Magic, netgen, KLayout | drawing, DRC, LVS and extraction of the first integrator |
| Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the stock flow of the search logic |
| Python 3 with NumPy and pytest | the measurements in `tools/` and their tests |

`.ci/run` installs the Python packages from `requirements.txt` and runs `make test`.

| Target | What it runs |
|---|---|
| `make typ` | `dc_load`, `dc_rest`, `tone_50mw`, `tone_400mw`, `driver_gate`, `supply_loss` and `overload` at tt |
| `make corners` | every bench at every corner that its rows name |
| `make mc` | the 30 mismatch samples of `tc_search` and the three of `dc_idle` |
| `make test` | the pytest cases, the drawn integrator, then the whole sign-off |
| `make layout` | draws `integ1` (`layout/core.sh`): Magic and KLayout DRC, netgen LVS, extraction |
| `make core` | `make layout`, `signoff/core.toml`, then the whole-driver benches and `tc_search` at tt on the extracted integrator |
| `make converge` | each whole-driver bench at tt with a four times smaller maximum step |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make stress` | writes `bench/stress/`, the lines with which `bridge_package`, `tone_400mw` and `driver_gate` (with `tone_400mw`'s lines) read the gate voltage of every g5v0d10v5 device |
| `make flow` | the stock OpenROAD flow of the search logic |
| `make thd`, `make datasheet` | not built yet (see `signoff/pending`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and the analog top `ketlev` |
| `rtl/` | the time-constant search, `tc_search.sv` |
| `layout/` | the Magic script that draws `integ1`, its DRC, extraction and LVS scripts, and `core.sh` |
| `bench/` | the whole-driver benches, their fixture (`fixture.spice`, `harness.spice`) and package (`package.spice`), block benches in `bench/blocks/`, the gate-voltage lines in `bench/stress/` (written by `tools/gate_stress.py`, `make stress`), the cosimulation wrapper, the logic testbench, the convergence script and the crossed-corner configuration |
| `tools/` | NumPy measurements that the benches run after each simulation |
| `tests/` | pytest cases for `tools/`, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `flow/` | the OpenROAD flow configuration and script of the search logic |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review, the design failures, the crossed corners and the layout picture |

## Blocks

| Block | File | Function |
|---|---|---|
| `bias` | `ip/bias.spice` | VCM = 0.75 VREF and ten 10 uA currents of VREF/R |
| `ota` | `ip/ota.spice` | fully differential two-stage Miller amplifier with continuous-time CMFB |
| `cap_bank` | `ip/cap_bank.spice` | 16 fixed and 15 switched MIM units |
| `integ1` | `ip/integ1.spice` | first integrator, Rin = 90.9 kohm, Rfb = 4 Rin, Rin C = 1 us after the search, summing-node clamps; drawn in `layout/integ1.tcl` |
| `integ2` | `ip/integ2.spice` | second integrator, R2 = 190 kohm, Rz = 0.8 R2, loop zero near 63 kHz, summing-node clamps, output clamps that drive C2 back in a clip |
| `carrier` | `ip/carrier.spice` | 1 MHz triangle of PVDD/10 peak from slope currents set by PVDD, with a DC servo that holds its centre |
| `comparator` | `ip/comparator.spice` | resistive err and triangle sum, then a continuous-time comparator |
| `mod_logic` | `ip/mod_logic.spice` | state decode and minimum-width filters (majority of the state, its delayed copy and the output), in kit cells |
| `level_shifter` | `ip/level_shifter.spice` | 1.8 V to PVDD latch set and reset from PGND, with a VDD-absent detector |
| `gate_driver` | `ip/gate_driver.spice` | break-before-make drive of one leg |
| `power_stage` | `ip/power_stage.spice` | P, N and the common-mode pair A and B of one leg (joined at their sources, both wells on that node), with metal estimates and half of the die's decoupling: 1 nF from PVDD to PGND (half of it damped by 2 ohm) and 0.25 nF from PVCM to each rail, in stacked MIM |
| `pvcm_buffer` | `ip/pvcm_buffer.spice` | PVDD/2 divider and class-AB buffer for PVCM, with a lag network on each output gate that holds its margin from no load to 20 mA |
| `tc_replica` | `ip/tc_replica.spice` | replica RC, its charge and reset switches and threshold |
| `tc_comparator` | `ip/tc_comparator.spice` | auto-zeroed preamplifier and clocked latch |
| `tc_search` | `rtl/tc_search.sv` | four-step successive-approximation search of the banks' code |

The first integrator is drawn (`doc/integ1_layout.png`, made by `layout/snapshot.py` from the GDS
that `layout/core.sh` writes). It is 404.5 um by 282.2 um. Every bench of `signoff/ketlev.toml`
that contains `integ1`, the whole-driver benches and `tc_search` among them, simulates its
capacitance-only extraction. Its routing channel carries each P net and its N partner on two
adjacent tracks between VSS shields, so both halves of the integrator see the same wiring. Its bank
units are drawn at 15.22 um, and with the fringe and wiring capacitance that the extraction adds
(about 28 fF) each comes to the 0.5 pF of a bare 15.66 um MIM. The banks that are not drawn take
15.66 um, and those of `integ2` 19.18 um, 1.5 times the area.

## Search timing

`tc_search` holds HOLD high while RST_N is low. The bridge stays in State 3 and the integrators
are reset. RST_N is synchronised in two clock periods. The search then takes eight periods, one
reset and one charge period for each bit, and each decision is taken at the falling clock edge
after the strobe, while the replica is still shorted. DONE rises one period after the last charge
ends, and HOLD falls one period after DONE. With RST_N released at 1 us and the clock rising at
0.5 us plus whole microseconds, HOLD falls at 13.5 us. The clock must run while RST_N is low, so
that the carrier has centred itself before HOLD falls.

The code is searched once, at the release of RST_N, and then held. The banks' resistors
(res_high_po) rise with temperature and the MIM capacitors do not, so the time constants move with
the temperature after the search. The time-constant rows are met with the search and the
measurement at the same corner; a part searched at -40 C and used at 125 C has its time constants
outside the 8 % band, and no bench of the project runs that case yet (`tau_drift` in
`signoff/pending`). Taking RST_N low and releasing it again searches again, with the bridge held
in State 3 for the 12.5 us of the search.

## How the whole-driver benches start

No whole-driver bench solves an operating point of the whole driver. Each transient starts with
`uic` from a defined state: PVDD and its decoupling capacitor and PVCM's 1 uF capacitor are preset
(the bridge supply came up first), the bridge gates, the outputs, the common-mode pairs' wells and
the legs' decoupling are preset to their rest in State 3, and VDD and VDDA ramp from zero in 0.2 us
while RST_N is low. The clock is held at mid-rail during the ramp and starts a
quarter period early, so the carrier starts centred. The level shifters' VDD-absent detectors hold
both legs at mid until VDD is up.

Every pin reaches the die through the package of the plan (`bench/package.spice`, estimates for
1.5 mm bonds of 25 um gold and the lead frame): PVDD and PGND 1.0 nH and 37 mohm each (three bonds),
OUTP and OUTN 1.25 nH and 50 mohm (two bonds), and PVCM, VDDA, VDD, VSS, VREF and CLK 2.0 nH and
90 mohm (one bond). The whole-driver benches leave out the 2.0 nH of VDDA, VDD, VSS, VREF and CLK,
which `bridge_package` keeps on VDD and VSS (see `signoff/pending`). The board decouples PVDD with
10 uF and PVCM with 1 uF, and VDDA and VDD with 100 nF each. The die's own decoupling is in
`power_stage`.

The search logic is cosimulated through XSPICE, and ngspice then lowers its truncation tolerance
`trtol` from 7 to 1 for the whole circuit. The whole-driver harness sets `xtrtol=7` to keep the
default, and caps the step at 5 ns instead (see CPU time below). With `xtrtol=7` and a 20 ns step
the search chose a wrong code at ss_cold, and with a 5 ns step it found the same codes as with
`trtol=1` at every corner. `tc_search`, which has no bridge, keeps `trtol=1` and a 20 ns step.
Every bench but `bridge_package` solves with KLU, which took the same time points as ngspice's
default solver in a 17 us run of `tone_400mw` at tt and agreed with it within 9 uV. With KLU,
`bridge_package` stopped at its first step (78 fs, timestep too small) after its operating point,
so it solves with Sparse. The sign-off raises `abstol` to
1 nA and `chgtol` to 0.1 fC, which cuts the block benches' CPU time, and the whole-driver harness
puts ngspice's defaults back. With the floors, the comparators' internal nodes, whose charges are
far below 0.1 fC, no longer limited the step. At a carrier zero crossing one comparator could then
switch within a single 5 ns step while its twin stayed put, and the pair made a State 1 or State 2
pulse that the circuit does not make. The step overshoot at ss_cold read 35 % with the floors and
4 to 10 % without them (`doc/failures.md`).

The print step of the whole-driver benches stays at 5 ns whatever their maximum step, because
ngspice takes its first step from it. With a 1.25 ns print step, four of the five benches stopped
at 13 ps with "Timestep too small" in a gate driver, with either solver.

Every whole-driver bench caps its step at 5 ns (`.param max_step` in each deck) except `dc_rest`,
which counts the idle bridge edges on a 1.25 ns step, `tone_50mw`, whose step overshoot needs 1.25
ns, and `driver_gate`, which reads the gate voltages on a 1 ns step, and `make converge` reruns each
of them at tt with a four times smaller step. The runs below are of 2026-12-20 outside CI, on commit
8207d10, before the output clamps of `integ2`, the resized bank units, the channel drawn in pairs
and ngspice's default tolerances in the harness, and before `dc_rest` existed. They have not been
run again since (pending list). The 5 ns figures come from runs of the same circuit (the step from a
copy of `tone_50mw` that stops at 25.5 us, with ngspice's default solver). Step checks of the
overshoot on later circuits are in `doc/failures.md`.

| Figure at tt | 5 ns step | 1.25 ns step | Limit |
|---|---|---|---|
| Quiescent current (`dc_load`) | 1.18 mA | 1.52 mA | at most 3 mA |
| Bridge edges at zero input (`dc_load`) | 0 | 12 | 0 |
| Efficiency at 0.4 W (`dc_load`) | 84.6 % | 85.6 % | at least 75 % |
| Load power at 0.4 W (`tone_400mw`) | 0.390 W | 0.389 W | 0.35 to 0.45 W |
| Output common-mode error (`tone_400mw`) | 15.8 mV | 7.9 mV | at most 100 mV |
| Small-step overshoot, PVDD 3.0 and 5.5 V (`tone_50mw`) | 5.8, 11.1 % | 6.1, 8.4 % | at most 25 % |
| Recovery after a 6 dB overdrive (`overload`) | 11.3 us | 11.75 us | at most 5 us |

The gain of `tone_50mw` at 1.25 ns read 12.13 and 12.09 dB, and `supply_loss` at 1.25 ns read
1205 mV before the faults, 0.0, 2.7 and 21.2 mV in them and 4537 mV with a leg held, within a few
millivolts of the 5 ns figures under Results. Most figures moved by less than a tenth of their
margin. The efficiency moved by 1.0 point, just over a tenth of its 9.6-point margin. The overshoot at PVDD 5.5 V read 11.1, 11.2, 8.4 and 11.3 % with 5, 2.5, 1.25 and 0.625 ns
steps, a scatter of about 3 points without a trend, which comes from the pulse-width wander after
the step. The quiescent current and the idle edges moved more: at zero input the bridge fires a
few pulses of about 15 ns whose number follows round-off, and each adds switching current. The
5 ns step is therefore not shown converged for those two figures (pending list), and the idle
edges miss at 1.25 ns. The 0.625 ns step at PVDD 3.0 V was stopped after an hour. With the
output clamps of `integ2` (this commit), the overload recovery read 3.75 us at 1.25 ns, as at 5 ns
in CI.

## CPU time

Each run is one ngspice thread. A whole-driver run costs about 40 time points per bridge edge, and
its cost follows the number of edges and the size of the circuit. Three changes of this work cut
it without touching the design: the harness keeps `trtol` at 7 with a 5 ns step cap, the drawn
integrator is simulated with its parallel fingers merged (`layout/core.sh` writes
`build/core/integ1_sim.spice`, 399 equations against 1294 with one device for each finger), and
every bench solves with KLU.

`tone_400mw` at tt was run side by side on 2026-12-20 on this work's first commit and on commit
6c02a55, each alone on a core, and later on commit 8627298 (its first six minutes beside the first
commit's run). Each run simulates 69 us; the CPU is `time`'s user time.

| Commit | Circuit and settings | CPU | Per simulated us |
|---|---|---|---|
| 33ae5d6 (first) | first cut, schematic `integ1`, 20 ns step, `trtol=1` | 1604 s | 23.2 s |
| 6c02a55 | repaired blocks, extracted `integ1` with merged fingers, 5 ns step, `xtrtol=7` | 1270 s | 18.4 s |
| 8627298 | as 6c02a55, loop zero at 63 kHz, KLU | 763 s | 11.1 s |

The cut is 2.1 times, short of the 2.5 times of the plan (pending list). The last commit adds the
output clamps of `integ2` (22 devices) to the 8627298 circuit. The first commit ran with a 20 ns
step, which the design review found not converged (D2).

The table gives each bench's runs in the `.ci/run` of commit b1fe2c6 named under Results, with
the wall time of each run (from the first to the last file of its run folder), which is its CPU
time within a few percent because the sign-off ran at most eight runs on 8 cores and nothing else
ran beside it. The runs summed to 341 CPU minutes (`time` reported 352 minutes of user time for
the whole of `.ci/run`), and `.ci/run` took 50.5 minutes of wall time. The longest run,
`tone_400mw` at 18.8 minutes, is about a fifth of its 90-minute time-out. The run of commit d51d9f5
on 2026-12-20 took 466 CPU minutes and 68.8 minutes. Most of the difference is not the circuit's:
`tc_search`, which has no carrier and did not change, took 7.4 CPU minutes against 14.2, so this
machine or its load differed between the two runs. The sign-off is still over twice the 150 CPU
minutes of the plan (pending list).

| Bench | Runs | CPU, min | Longest run, min |
|---|---|---|---|
| `tone_50mw` | 8 | 117.5 | 18.0 |
| `tone_400mw` | 4 | 61.0 | 18.8 |
| `supply_loss` | 4 | 32.7 | 9.9 |
| `overload` | 4 | 29.4 | 10.1 |
| `dc_rest` | 4 | 28.7 | 7.6 |
| `dc_load` | 4 | 27.5 | 8.7 |
| `shifter_chain` | 8 | 10.1 | 1.4 |
| `dc_idle` (3 mismatch samples) | 3 | 9.6 | 3.3 |
| `carrier_duty`, `carrier_wave` | 12 | 9.1 | 1.4 |
| `tc_search` (4 corners and 30 mismatch samples) | 34 | 7.4 | 0.4 |
| `mod_logic_filter`, `integ2_step`, `startup` | 12 | 5.8 | 0.9 |
| `ota_loop`, `pvcm_loop`, `pvcm_dc` | 20 | 2.7 | 0.9 |
| Sum | 117 | 341 | |

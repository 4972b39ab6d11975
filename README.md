# ketlev

ketlev is a three-level filterless class-D speaker driver for SKY130. It delivers 0.5 W into a
16 ohm speaker from a 5.0 V bridge supply, for the chime and warning output of an automotive
cluster or body-controller chip. It works from PVDD 3.0 to 5.5 V, with 1.8 V supplies of 1.62 to
1.98 V, over -40 to 125 C.

A two-level bridge slams both outputs from rail to rail. ketlev adds four common-mode switches
that short both outputs to a regulated mid-rail PVCM, so the output common mode stays at PVDD/2
in every state, the differential step halves, and an idle channel rests shorted.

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
| RST_N | input | VDD | held low until the supplies and PVCM have settled; its release starts the search |
| DONE, TRIM[3:0] | output | VDD | search finished, and the code found |

The analog top `ketlev` (`ip/ketlev.spice`) and the search logic `tc_search` meet at HOLD,
T0 to T3, TC_CHARGE, TC_RESET and TC_CMP.

## Results

The figures below come from a fresh-clone run of `.ci/run` on commit 3c0e02b on 2026-12-20 (8
cores, empty HOME), with the same circuits as this commit. Every bench that contains `integ1`
simulates its extracted layout (capacitance only); the other blocks are schematics with estimated
wire loads. The real-number model is not built yet, so the model rows are open. Rows that are not
met are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Quiescent current, zero input | at most 3 mA | 1.54 mA | | | | met |
| Efficiency at 0.4 W, PVDD 5.0 V | at least 75 % | 84.5 % | 82.5 % | 87.2 % | 87.5 % | met |
| Load power of the efficiency run | 0.35 to 0.45 W | 0.392 W | 0.392 W | 0.391 W | 0.391 W | met |
| Gain at 20 kHz and 50 mW, PVDD 3.0 and 5.5 V | 11.5 to 12.5 dB | 12.08, 12.06 dB | 12.09, 12.06 dB | 12.08, 12.04 dB | 12.08, 12.06 dB | met |
| Output common mode per period, 0.4 W | at most 100 mV | 16.1 mV | 17.9 mV | 17.4 mV | 17.0 mV | met |
| Time constant after the search (extracted `integ1`) | at most 8 % | 3.0 % | 3.6 % | 0.55 % | 3.4 % | met |
| Time constant, 30 mismatch samples | at most 8 % | 2.0 to 3.5 % | | | | met |
| Load power at 20 kHz, 0.4 W input (main_typ, main) | 0.35 to 0.45 W | 0.383 W | 0.384 W | 0.383 W | 0.383 W | met |
| Small-step overshoot, PVDD 3.0 and 5.5 V | at most 25 % | 25.7, 39.5 % | 27.3, 48.7 % | 32.5, 39.7 % | 12.5, 25.0 % | missed at tt, ss_hot and ss_cold |
| Differential phase margin, worst amplifier | at least 60 deg | 72.9 deg | 74.4 deg | 71.8 deg | 68.1 deg | met |
| Common-mode phase margin, worst amplifier | at least 45 deg | 62.2 deg | 67.7 deg | 74.5 deg | 58.1 deg | met |
| PVCM buffer phase margin, PVDD 3.0 and 5.5 V | at least 45 deg | 88.3, 77.3 deg | 88.7, 69.0 deg | 88.1, 81.0 deg | 88.2, 78.1 deg | met |
| Start-up to settled PVCM and common modes | at most 500 us | 20.0 us | 22.5 us | 20.2 us | 18.5 us | met |
| Search logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | | met |
| Setup and hold slack, 5 % derate; routing violations | at least 0 ns; 0 | 298.08, 0.16 ns; 0 | | | | met |
| Differential output, VDD late, VDDA lost, VDD sagged with a leg high | at most 50 mV | 0.0, 2.7, 21.2 mV | 0.0, 3.4, 13.4 mV | 0.0, 4.1, 3.6 mV | 0.0, 2.2, 34.5 mV | met |
| Output before the supply faults, 0.3 V in; output with a leg held | 900 to 1500 mV; at least 2700 mV | 1195, 4537 mV | 1192, 4439 mV | 1189, 4592 mV | 1193, 4606 mV | met |
| Bridge edges in 10 us at zero input, matched driver | 0 | 12 | 0 | 0 | 78 | missed at tt and ff_cold |
| Quiescent current, three mismatch samples | at most 3 mA | 2.42, 1.76, 2.23 mA | | | | met |
| Output offset before any trim, matched driver; three mismatch samples | reported | 0.03 mV; -5.1, -15.3, 5.5 mV | 0.0 mV | -0.01 mV | 7.5 mV | reported |
| Recovery after a 6 dB overdrive | at most 5 us | 8.75 us | | | | missed |
| Summing nodes in the overdrive | 0.85 to 1.35 V | 0.88 to 1.24 V | | | | met |
| Level shifter output with its input low, PVDD 3.0 and 5.5 V | at most 0.5 V | 0.05, 0.11 V | 0.06, 0.11 V | 0.05, 0.10 V | 0.05, 0.10 V | met |
| VDD detector margin, PVDD 3.0 and 5.5 V | at least 0 mV | 100, 193 mV | 100, 198 mV | 97, 190 mV | 102, 193 mV | met |
| Filter output for a 3.5 ns pulse; width of 9 and 20 ns pulses | at most 0.5 V; within 1 ns | 1.1 mV; 9.22, 20.26 ns | 1.3 mV; 9.24, 20.45 ns | 0.9 mV; 9.04, 20.22 ns | 0.8 mV; 9.14, 20.14 ns | met |
| Filter width of a 5 ns pulse | 4 to 6 ns | dropped | dropped | dropped | 5.01 ns | missed |
| Carrier peak over PVDD/10 at code 6, PVDD 3.0 and 5.5 V | 0.65 to 1.45 | 0.97, 0.97 | 0.69, 0.68 | 0.76, 0.76 | 1.32, 1.32 | met |
| Carrier centre at CLK duty 45 and 55 % | within 20 mV | -0.18, 0.26 mV | -0.89, 1.10 mV | -0.36, 0.49 mV | -0.08, 0.17 mV | met |
| Summing nodes with the bridge held clipped (integ1, integ2) | 0.85 to 1.35 V | 1.18 to 1.24, 0.88 to 0.93 V | 1.15 to 1.24, 0.89 to 0.92 V | 1.10 to 1.33, 0.88 to 0.93 V | 1.18 to 1.25, 0.89 to 0.94 V | met |
| PVCM while sourcing 20 mA, PVDD 3.0 and 5.5 V | within 20 mV | -22.6, -14.7 mV | -28.4, -19.0 mV | -18.5, -11.2 mV | -18.9, -11.8 mV | missed at PVDD 3.0, tt and ss_hot |
| Output power at 1 % THD+N, THD+N at 0.1 W, model agreement | | | | | | not built |
| Area of the drawn first integrator | reported | 107,372 um2 | | | | reported |

The mismatch samples ran in `dc_load` in that run. They now run in `dc_idle`, which is the same
circuit, seeds and zero-input window without the loaded part, to save CPU time. The overload rows
now run at tt alone, and `tc_search` went back to ngspice's `trtol=1` with 20 ns steps, which gives
the same codes at every corner.

The drawn integrator passes `signoff/core.toml` (Magic and KLayout DRC with no error, netgen LVS
match, feedback gain 12.02 to 12.03 dB on the extraction at tt, ss_cold and ff_cold), and its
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
| `make typ` | `dc_load`, `tone_50mw`, `tone_400mw`, `supply_loss` and `overload` at tt |
| `make corners` | every bench at every corner that its rows name |
| `make mc` | the 30 mismatch samples of `tc_search` and the three of `dc_idle` |
| `make test` | the pytest cases, the drawn integrator, then the whole sign-off |
| `make layout` | draws `integ1` (`layout/core.sh`): Magic and KLayout DRC, netgen LVS, extraction |
| `make core` | `make layout`, `signoff/core.toml`, then the whole-driver benches and `tc_search` at tt on the extracted integrator |
| `make converge` | each whole-driver bench at tt with a four times smaller maximum step |
| `make crossed` | each block's shortest bench at the crossed corners, outside CI |
| `make flow` | the stock OpenROAD flow of the search logic |
| `make thd`, `make datasheet` | not built yet (see `signoff/pending`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and the analog top `ketlev` |
| `rtl/` | the time-constant search, `tc_search.sv` |
| `layout/` | the Magic script that draws `integ1`, its DRC, extraction and LVS scripts, and `core.sh` |
| `bench/` | the whole-driver benches, their fixture (`fixture.spice`, `harness.spice`), block benches in `bench/blocks/`, the cosimulation wrapper, the logic testbench, the convergence script and the crossed-corner configuration |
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
| `integ2` | `ip/integ2.spice` | second integrator, R2 = 190 kohm, Rz = 0.8 R2, loop zero near 63 kHz, summing-node clamps |
| `carrier` | `ip/carrier.spice` | 1 MHz triangle of PVDD/10 peak from slope currents set by PVDD, with a DC servo that holds its centre |
| `comparator` | `ip/comparator.spice` | resistive err and triangle sum, then a continuous-time comparator |
| `mod_logic` | `ip/mod_logic.spice` | state decode and minimum-width filters (majority of the state, its delayed copy and the output), in kit cells |
| `level_shifter` | `ip/level_shifter.spice` | 1.8 V to PVDD latch set and reset from PGND, with a VDD-absent detector |
| `gate_driver` | `ip/gate_driver.spice` | break-before-make drive of one leg |
| `power_stage` | `ip/power_stage.spice` | P, N and the common-mode pair A and B of one leg, with metal estimates |
| `pvcm_buffer` | `ip/pvcm_buffer.spice` | PVDD/2 divider and class-AB buffer for PVCM |
| `tc_replica` | `ip/tc_replica.spice` | replica RC, its charge and reset switches and threshold |
| `tc_comparator` | `ip/tc_comparator.spice` | auto-zeroed preamplifier and clocked latch |
| `tc_search` | `rtl/tc_search.sv` | four-step successive-approximation search of the banks' code |

The first integrator is drawn (`doc/integ1_layout.png`, made by `layout/snapshot.py` from the GDS
that `layout/core.sh` writes). It is 408.5 um by 262.9 um. Every bench of `signoff/ketlev.toml`
that contains `integ1`, the whole-driver benches and `tc_search` among them, simulates its
capacitance-only extraction. The other banks take a unit of 16.18 um in place of 15.66 um, an
estimate of the fringe and wiring capacitance that the extraction adds to each drawn unit.

## Search timing

`tc_search` holds HOLD high while RST_N is low. The bridge stays in State 3 and the integrators
are reset. RST_N is synchronised in two clock periods. The search then takes eight periods, one
reset and one charge period for each bit, and each decision is taken at the falling clock edge
after the strobe, while the replica is still shorted. DONE rises one period after the last charge
ends, and HOLD falls one period after DONE. With RST_N released at 1 us and the clock rising at
0.5 us plus whole microseconds, HOLD falls at 13.5 us.

## How the whole-driver benches start

No whole-driver bench solves an operating point of the whole driver. Each transient starts with
`uic` from a defined state: PVDD and its decoupling capacitor and PVCM's 1 uF capacitor are preset
(the bridge supply came up first), the bridge gates are preset to State 3, and VDD and VDDA ramp
from zero in 0.2 us while RST_N is low. The clock is held at mid-rail during the ramp and starts a
quarter period early, so the carrier starts centred. The level shifters' VDD-absent detectors hold
both legs at mid until VDD is up. Supplies, outputs and PVCM reach the die through an estimated
80 mohm of bond wire each.

The search logic is cosimulated through XSPICE, and ngspice then lowers its truncation tolerance
`trtol` from 7 to 1 for the whole circuit. The whole-driver harness sets `xtrtol=7` to keep the
default, and caps the step at 5 ns instead (see CPU time below). With `xtrtol=7` and a 20 ns step
the search chose a wrong code at ss_cold, and with a 5 ns step it found the same codes as with
`trtol=1` at every corner. `tc_search`, which has no bridge, keeps `trtol=1` and a 20 ns step.
Every bench solves with KLU, which took the same time points as ngspice's default solver in a
17 us run of `tone_400mw` at tt and agreed with it within 9 uV.

The print step of the whole-driver benches stays at 5 ns whatever their maximum step, because
ngspice takes its first step from it. With a 1.25 ns print step, four of the five benches stopped
at 13 ps with "Timestep too small" in a gate driver, with either solver.

Every whole-driver bench caps its step at 5 ns (`.param max_step` in each deck). `make converge`
reruns them at tt with 1.25 ns. In this work only the step of `tone_50mw` was run that way, on a
copy of the deck that stops at 25.5 us (runs of 2026-12-20 outside CI, which gave the
same figures as the full bench at 5 ns):

| Figure at tt | 5 ns step | 1.25 ns step | Limit |
|---|---|---|---|
| Small-step overshoot, PVDD 3.0 V | 25.70 % | 25.22 % | at most 25 % |
| Small-step overshoot, PVDD 5.5 V | 39.53 % | 35.52 % | at most 25 % |

At PVDD 5.5 V the figure moved by 4 points, more than a tenth of the margin, so the 5 ns step is
not yet shown converged there, and the row fails at both steps. The other whole-driver benches have
not been run at 1.25 ns (pending list).

## CPU time

Each run is one ngspice thread. A whole-driver run costs about 40 time points per bridge edge, and
its cost follows the number of edges and the size of the circuit. Measured on this machine at tt
(ngspice's `rusage`, 24 us of `tone_400mw`, 10.5 us of it switching, runs of 2026-12-20 alone on
a core each):

| Circuit | Equations | Time points | CPU |
|---|---|---|---|
| extracted `integ1`, 5 ns step | 5500 | 6852 | 427 s |
| schematic `integ1`, 5 ns step | 4569 | 6897 | 317 s |
| extracted `integ1`, 20 ns step | 5500 | 2737 | 270 s |

On an intermediate circuit that still had the first cut's shifters and filter and a schematic
`integ1` (3365 equations), ngspice's `trtol=1` with XSPICE and a 20 ns step took 381 s for 23.5 us
with a constant 0.4 W input, and `xtrtol=7` with a 5 ns step 204 s.
The repaired shifters and filter, the carrier's feed-forward, the bond and metal estimates and the
extracted integrator added 2100 equations and took back most of that gain, so the 2.5-fold cut of
the plan is not reached, and the sign-off is over its 150 CPU minutes (both on the pending list).

The table gives each bench's runs in the `.ci/run` of commit 3c0e02b named under Results, with
the wall time of each run, which is its CPU time within a few percent because every run had a core
of its own. The runs summed to 805 CPU minutes (`time` reported 804 minutes of user time), and
`.ci/run` took 115.8 minutes of wall time on 8 cores, of which the sign-off of `signoff/core.toml`
took 2.5 minutes and the planted faults 3.7 minutes. The changes made after that run (mismatch
samples in `dc_idle`, overload at tt alone, `tc_search` back on 20 ns steps) take out roughly
80 CPU minutes. The whole sign-off is far over its 150 CPU minutes and the tone runs are over a
third of their time-outs (pending list).

| Bench | Runs | CPU, min | Longest run, min |
|---|---|---|---|
| `tone_50mw` | 8 | 288.1 | 45.7 |
| `tone_400mw` | 4 | 143.2 | 48.9 |
| `dc_load` (4 corners and 3 mismatch samples) | 7 | 123.1 | 26.7 |
| `supply_loss` | 4 | 85.0 | 27.1 |
| `overload` | 4 | 68.2 | 23.1 |
| `tc_search` (4 corners and 30 mismatch samples) | 34 | 41.3 | 1.5 |
| `shifter_chain` | 12 | 24.6 | 2.2 |
| `carrier_duty`, `carrier_wave` | 12 | 13.8 | 2.1 |
| `startup` | 4 | 6.2 | 1.6 |
| `mod_logic_filter`, `integ2_step` | 8 | 9.7 | 1.4 |
| `ota_loop`, `pvcm_loop`, `pvcm_dc` | 20 | 1.8 | 0.3 |
| Sum | 117 | 805 | |

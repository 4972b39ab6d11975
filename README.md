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
 CLK, VREF --> carrier (tri) ----------------+                                         gate_driver x2 -> power_stage x2 -> OUTP,OUTN
 VREF -> bias (VCM, bias currents) -> every VDDA block       pvcm_buffer (PVDD/2) -> PVCM, 1 uF off chip ---^
 CLK, RST_N -> tc_search (RTL) -> TC_CHARGE, TC_RESET -> tc_replica -> TC_CMP;  TRIM[3:0] -> banks of integ1, integ2, carrier, tc_replica
```

## Results

The figures below come from the CI run of commit 7b5c730 on 2026-12-19 (`.ci/run` in a clean
clone, 8 cores), which has the same circuits and benches as this commit. Every figure is from the
transistor schematics with estimated wire loads. No block is drawn yet, and the real-number model
is not built yet, so the model rows are open. Rows that are not met are listed with their reasons
in `signoff/pending`.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| Quiescent current, all supplies, zero input | at most 3 mA | 1.17 mA | tt only | met |
| Efficiency at 0.4 W, PVDD 5.0 V | at least 75 % | 87.4 % | 85.1 % (ss_hot), 89.7 % (ff_cold) | met, but ss_cold (92.9 %) ran at 1.34 W |
| Load power of the efficiency run | 0.35 to 0.45 W | 0.405 W | 0.404 to 0.405 W, ss_cold 1.34 W | missed at ss_cold |
| Gain at 20 kHz and 50 mW, PVDD 3.0 and 5.5 V | 11.5 to 12.5 dB | 12.32, 12.16 dB | 12.15 to 12.33 dB, ss_cold 5.5 V -59.9 dB | missed at ss_cold, 5.5 V |
| Output common mode per period, 0.4 W | at most 100 mV | 7.3 mV | at most 10.6 mV | met |
| Time constant after the search | at most 8 % | 1.0 % | at most 3.4 % (ss_hot) | met |
| Time constant, 30 mismatch samples | at most 8 % | 1.65 % worst | tt only | met |
| Load power at 20 kHz, 0.4 W input (main_typ) | 0.35 to 0.45 W | 0.397 W | tt only | met |
| Load power at 20 kHz, 0.4 W input (main) | 0.35 to 0.45 W | 0.397 W | 0.396 W, ss_cold 1.18 W | missed at ss_cold |
| Small-step overshoot, PVDD 3.0 and 5.5 V | at most 25 % | 12.0, 18.8 % | at most 24.3 %, ss_hot 5.5 V 42.0 % | missed at ss_hot, 5.5 V |
| Differential phase margin, worst OTA use | at least 60 deg | 75.5 deg | 65.8 deg (ss_cold) | met |
| Common-mode phase margin, worst OTA use | at least 45 deg | 63.5 deg | 57.3 deg (ff_cold) | met |
| PVCM buffer phase margin, PVDD 3.0 and 5.5 V | at least 45 deg | 88.8 deg | 88.6 deg | met |
| Start-up to settled PVCM and common modes | at most 500 us | 39.3 us | 44.5 us (ss_cold) | met |
| Search logic testbench failures | 0 | 0 | | met |
| Unknown outputs after reset (Icarus) | 0 | 0 | | met |
| Setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 298.08, 0.16 ns | | met |
| Routing and DRC violations of the search logic | 0 | 0 | | met |
| Differential output, VDD late, VDDA lost, VDD dropped | at most 50 mV | 0.0, 2.2, 5.8 mV | at most 10.5 mV, ss_cold VDDA lost 4656 mV | missed at ss_cold |
| Bridge edges in 10 us at zero input | 0 | 0 | 0 | met |
| Triangle centre at CLK duty 45 and 55 % | within 20 mV | -0.19, 0.29 mV | within 1.7 mV | met |
| Output power at 1 % THD+N, THD+N at 0.1 W, model agreement | | | | not built |
| Quiescent current, stretch | at most 1.5 mA | 1.17 mA | tt only | met |
| Output offset before any trim, matched driver | reported | 0 mV | 0 mV | reported |

At ss_cold the bridge locks in State 1 once it is driven hard at PVDD 5.0 and 5.5 V. The cause
has not been found yet, and `doc/failures.md` says what is known.

## Setting up

You need the tools below on your PATH. Then two commands run the main job and the tests:

```
make typ
make test
```

`make typ` runs the whole-driver benches at the typical corner. `make test` runs the measurement
tests and then `signoff run signoff/ketlev.toml`, the project's sign-off. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is on the list in
`signoff/pending`, which gives the reason for each.

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every row of the specification, at every corner |
| ngspice 45 with XSPICE `d_cosim` | every bench |
| Icarus Verilog (`iverilog`, `vvp`, `ivlng`) | the search logic, cosimulated and in its own testbench |
| Python 3 with NumPy and pytest | the measurements in `tools/` and their tests |
| The sky130A PDK under `$PDK_ROOT` | device models and `sky130_fd_sc_hd` cells |

`.ci/run` installs the Python packages from `requirements.txt` and runs `make test`.

| Target | What it runs |
|---|---|
| `make typ` | `dc_load`, `tone_50mw`, `tone_400mw` and `supply_loss` at tt |
| `make corners` | every bench at every corner that its rows name |
| `make mc` | the 30 mismatch samples of `tc_search` |
| `make test` | the pytest cases, then the whole sign-off |
| `make core`, `make thd`, `make flow`, `make datasheet` | not built yet (see `signoff/pending`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block, and the analog top `ketlev` |
| `rtl/` | the time-constant search, `tc_search.sv` |
| `bench/` | the benches, their fixture (`fixture.spice`, `harness.spice`), block benches in `bench/blocks/`, the cosimulation wrapper and the logic testbench |
| `tools/` | NumPy measurements that the benches run after each simulation |
| `tests/` | pytest cases for `tools/`, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design failures |

## Blocks

| Block | File | Function |
|---|---|---|
| `bias` | `ip/bias.spice` | VCM = 0.75 VREF and ten 10 uA currents of VREF/R |
| `ota` | `ip/ota.spice` | fully differential two-stage Miller amplifier with continuous-time CMFB |
| `cap_bank` | `ip/cap_bank.spice` | 16 fixed and 15 switched MIM units of 0.5 pF |
| `integ1` | `ip/integ1.spice` | first integrator, Rin = 90.9 kohm, Rfb = 4 Rin, Rin C = 1 us at code 6 |
| `integ2` | `ip/integ2.spice` | second integrator, R2 = 1.25 Rz, loop zero near 65 kHz |
| `carrier` | `ip/carrier.spice` | 1 MHz triangle of 1.0 V peak-to-peak differential from switched VREF/R currents, with a DC servo that holds its centre |
| `comparator` | `ip/comparator.spice` | resistive err and triangle sum, then a continuous-time comparator |
| `mod_logic` | `ip/mod_logic.spice` | state decode and minimum-width filters, in kit cells |
| `level_shifter` | `ip/level_shifter.spice` | 1.8 V to PVDD latch with a VDD-absent detector |
| `gate_driver` | `ip/gate_driver.spice` | break-before-make drive of one leg |
| `power_stage` | `ip/power_stage.spice` | P, N and the common-mode pair A and B of one leg |
| `pvcm_buffer` | `ip/pvcm_buffer.spice` | PVDD/2 divider and class-AB buffer for PVCM |
| `tc_replica` | `ip/tc_replica.spice` | replica RC, its charge and reset switches and threshold |
| `tc_comparator` | `ip/tc_comparator.spice` | auto-zeroed preamplifier and clocked latch |
| `tc_search` | `rtl/tc_search.sv` | four-step successive-approximation search of the banks' code |

## Search timing

`tc_search` holds HOLD high while RST_N is low. The bridge stays in State 3 and the integrators
are reset. RST_N is synchronised in two clock periods. The search then takes eight periods, one
reset and one charge period for each bit, and each decision is taken at the falling clock edge
after the strobe, while the replica is still shorted. DONE rises one period after the last charge
ends, and HOLD falls one period after DONE. With RST_N released at 1 us and the clock rising at
0.5 us plus whole microseconds, HOLD falls at 13.5 us.

## CPU time

Each whole-driver run is one ngspice thread. The table gives the wall-clock time of each run at
tt in the CI run of commit 7b5c730, where eight runs shared the eight cores, so the CPU time is
about the same. Two runs are over the 8 CPU minutes that one whole-driver bench should stay under,
and this is on the pending list.

| Bench | Simulated | Run time at tt |
|---|---|---|
| `dc_load` | 46 us | 272 s |
| `tone_50mw` (PVDD 3.0, 5.5 V) | 77 us | 662 s, 730 s |
| `tone_400mw` | 69 us | 662 s |
| `supply_loss` | 66 us | 188 s |
| `tc_search` | 18.5 us | 6 s |
| `carrier_wave` | 171.5 us, carrier alone | 53 s |
| `startup` | 200 us, reduced circuit | 10 s |
| `ota_loop`, `pvcm_loop` | AC | 1 s each |
| `flow` | stock OpenROAD flow | 95 s |

In that run the spec check took 2583 s. Its three `dc_load` mismatch samples were stopped after
about 30 CPU minutes each, and they are now reported rows, so a full CI run takes longer.

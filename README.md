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

RESULTS_TABLE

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
after the strobe, while the replica is still shorted. DONE rises two periods after the last charge
ends, and HOLD falls one period after DONE. With RST_N released at 1 us and the clock rising at
0.5 us plus whole microseconds, HOLD falls at 13.5 us.

## CPU time

CPU_TABLE

# Design failures

Each entry is a failure met while designing ketlev, with its cause and its fix.

## Minimum-width filter passed 3 ns pulses

The first `mod_logic` filter delayed each decoded state through two `sky130_fd_sc_hd__dlygate4sd3_1`
cells. In `bench/blocks/mod_logic_filter.sp` the filter passed 2 ns and 3 ns pulses at every corner.
The kit's delay cells give only 0.25 to 0.37 ns each in ngspice, so the chain was under 1 ns.
The delay is now a 48 kohm res_high_po and a 0.2 pF MIM capacitor between two kit buffers. The same
bench gives a filter width of 4.0 ns at ff_cold, 5.4 ns at tt and 7.6 ns at ss_hot.

## Search logic saw its clock on the comparator input

The first cosimulation of `tc_search` never left reset. ngspice's `d_cosim` maps a SPICE vector
onto the Verilog vector with the most significant bit first, so the clock reached `tc_cmp`. The
fixture now lists the bits from the top (`[TC_CMP RST_N CLK]`), and the outputs from `trim[3]` down.

## OTA stuck with its outputs low

With the integrator reset switches closed, the OTA at ss_cold settled in a second operating point:
outputs near 0 V, input pair off, and the first-stage loads shut by the common-mode amplifier.
The reset ties the output common mode to the summing node, so the common-mode loop could hold the
amplifier off. A 2.5 uA sink on each first-stage output now turns the second stage on, and the
amplifier starts at every corner (`bench/blocks/bias_startup.sp`, `bench/blocks/integ1_step.sp`).

## Carrier started off centre

The whole-driver benches first started with the clock low at the operating point. The carrier's
integrator and its DC servo railed there, and the triangle was still 0.7 to 1.1 V off centre 10 us
later. The fixture then held CLK at mid-rail for the operating point, but the carrier's clock
inverters did not split the slope current evenly at mid-rail, so the servo still started railed.
The steering pair now compares a slowed copy of the clock, (CLK + 2 VDD)/4, with 0.625 VDD from a
divider. A mid-rail clock then splits the current evenly, and the slowed edges also cut the
overshoot at each turn from about 100 mV to about 10 mV (`bench/blocks/carrier_wave.sp`).

## Bridge simulation stalled in a loaded dead time

With about 150 mA in the speaker, ngspice stopped with "Timestep too small" when both legs
commutated at once in a dead time, with trap integration and with gear. The kit's transistor
models give each instance fixed internal body resistors whatever its number of fingers, so the
500-finger A and B devices, the 76-finger P and the last stage of the GC driver pushed all their
well and gate current through 50 ohm. With OUT slewing at up to 10 V/ns the internal body node of A
sat 6.8 V from its terminal, and Newton failed at the next hard turn-on. The wide devices are now
m copies of a 2 x 100 um unit, each with its own body resistors. The drain junction of each PMOS
that can forward-bias is now modelled once, by the kit's pnp_05v5 alone, where it was counted twice
(`bench/blocks/bridge_commutation.sp`).

## Replica latch flipped after its decision

The first clock-gated `tc_comparator` gave code 8 instead of 6 at tt in the `tc_search` bench. With
20 ns maximum steps a large time step could flip a latch that had already decided. The strobe now
comes about 8 ns after the clock edge, 32 fF on the latch outputs slows the regeneration to a few
nanoseconds, and the latch inputs are tied together once it has decided.

## Time constant read through the amplifier offset

The first `tc_search` bench took each integrator's time constant from the slope after one input
step. In mismatch samples the amplifier's offset adds to the 0.1 V step, and one sample at ss_hot
read 9.3 % where its code was right. The bench now steps the input up and then down and takes tau
from the difference of the two slopes, so the offset drops out.

## Step overshoot over 25 %

With R2 equal to Rz, the small-step overshoot of the loop was 12.3 % at PVDD 3.0 V and 26.5 % at
5.5 V at tt (`tone_50mw`). Attempt 1 raised R2 to 1.25 Rz and gave 12.0 and 18.8 % at tt but 42.0 %
at ss_hot and 5.5 V, on 20 ns steps that were later shown not to resolve the loop's pulses.
Attempt 2 made the carrier's peak follow PVDD/10, so the modulator gain is 10 at every PVDD, and
designed the loop once for it (crossover 288 to 319 kHz, 61 to 66 deg with 40 ns of delay in the
AC estimate of `ota_loop`). On 5 ns steps the transistor loop still gives 25.7 and 39.5 % at tt,
48.7 % at ss_hot and 5.5 V, and 12.5 and 25.0 % at ff_cold. With a 1.25 ns step, tt reads 25.2 and
35.5 %, so the figure is still 4 points off convergence at 5.5 V and fails either way. The overshoot still grows with PVDD
although the modulator gain no longer does, so a delay or a dead band that scales with PVDD (the
dead times, the filter's dead band against the narrower pulses at high PVDD) is the next suspect.

Attempt 3 found most of the figure in the measurement. `tools/tone.py` averaged the output over
half a carrier period. The two State 1 pulses of a period sit at the carrier's two zero crossings,
about 0.49 and 0.51 us apart at tt and PVDD 5.5 V, and differ in width, so a half-period window
held two pulses or none at some instants, and the peak of the average was such an instant. The
narrower pulses at high PVDD made the error larger, which is why the figure grew with PVDD. The
tool now averages over one carrier period, and a test with unevenly spaced pulses of constant
width reads 0 % where the half-period window read 25 %. Read again on the same waveforms (the CI
run of commit 3c0e02b), the overshoot was 12.2 and 12.0 % at tt, 12.3 and 13.4 % at ss_hot, 14.1
and 25.5 % at ss_cold and 9.8 and 8.8 % at ff_cold. The step at ss_cold and 5.5 V also showed the
pulse widths wandering by about 15 % from period to period after the step. Attempt 3 then moved
the loop zero from 95 to 63 kHz with a 1.5 times larger `integ2` bank, as the design review's R3
had asked, which raised the AC margin of the loop to 67 to 70 deg and left at least 30.6 dB of
loop gain at 20 kHz. A copy of `tone_50mw` that stops after the step (runs of 2026-12-20 at the
four corners, outside CI) then gave 5.8 and 11.0 % at tt, 2.9 and 9.1 % at ss_hot, 6.0 and 23.2 %
at ss_cold and 6.2 and 20.6 % at ff_cold. At PVDD 3.0 V the overshoot fell at every corner. At
5.5 V the figures at ss_cold and ff_cold come from the pulse-width wander about 3 us after the
step, not from the first peak. The wander follows round-off: the full `tone_50mw` on the same
circuit with the KLU solver read 9.3 % at ss_cold and 15.5 % at ff_cold, PVDD 5.5 V, and at tt
the step read 11.1, 11.2, 8.4 and 11.3 % at PVDD 5.5 V with 5, 2.5, 1.25 and 0.625 ns steps, with
no trend. The figure therefore carries a scatter of about 3 points at 5.5 V at tt. In the CI
run of commit 8b53499 (with the output clamps of `integ2` below) the row read 6.7 to 22.4 % over
the four corners and both PVDD, but in the run of commit e52051c, with the extracted capacitors
in another order, ss_cold at PVDD 5.5 V read 36.4 %, so the row stays open. Every other corner
and PVDD read 5.5 to 13.3 %. The wander at ss_cold and 5.5 V is the next thing to find. The lower zero also unwinds the loop filter more slowly: the overload recovery at tt went
from 8.75 to 11.3 us (see below).

Attempt 4 found the wander in the simulator's tolerances. The sign-off had run with a 1 nA
current floor and a 0.1 fC charge floor (`abstol=1e-9 chgtol=1e-13`) to save CPU time. The
comparators' internal nodes hold charges well under 0.1 fC, so their error no longer limited
the step, and at a carrier zero crossing one comparator could switch within a single 5 ns step
while its twin, whose input was a fraction of a millivolt behind, stayed put until the next
one. The pair then gave a State 1 or State 2 pulse of one or two steps that the real circuit
does not make. A 26 us copy of `tone_50mw` at ss_cold, PVDD 5.0 V read 34.9 % with the floors,
21.5 % with a 2.5 ns step, 8.2 % with a 1.25 ns step and 3.9 % with the default tolerances at
5 ns (`signoff sim` runs of 2026-12-20 outside CI, on commit a439f58). Each floor alone still
gave 24 and 28 %. The whole-driver harness now puts ngspice's default `abstol` and `chgtol` back.
The block benches keep the floors, because without them `tc_search` took ten times as long or
more (past its 20-minute time-out at ss_hot in a CI run) and read the same time constants within
0.03 points at tt and ff_cold. With the defaults the copy of `tone_50mw` read, at 5 ns and
1.25 ns:

| Corner, PVDD | 5 ns | 1.25 ns |
|---|---|---|
| tt, 3.0 V | 9.2 % | 6.2 % |
| tt, 5.5 V | 10.8 % | 6.9 % |
| ss_hot, 3.0 V | 5.3 % | 5.3 % |
| ss_hot, 5.5 V | 8.0 % | not run |
| ss_cold, 3.0 V | 8.2 % | 6.7 % |
| ss_cold, 5.5 V | 10.1 % | 8.4 % |
| ff_cold, 3.0 V | 6.7 % | not run |
| ff_cold, 5.5 V | 7.6 % | not run |

The figure still moves by up to 4 points with the step, more than a tenth of its margin, so
`converge` stays open.

The floors were not the whole cause. In the CI run of commit 8854c09, which adds the resized bank
units and the channel drawn in pairs (below), ss_cold at PVDD 5.5 V read 30.5 % again, with every
other corner and PVDD at 6.4 to 11.6 %. A 26 us copy of `tone_50mw` on that circuit read 17.8 %
with a 5 ns step and 10.2 % with 1.25 ns, and its per-period output wandered by about 10 % after
the step at 5 ns and stayed between 0.40 and 0.45 V at 1.25 ns (`signoff sim`, 2026-12-20, outside
CI). At ss_cold and 5.5 V the pulses after the step are about 35 ns wide and the comparators are
at their slowest, and the 5 ns step does not resolve the loop there. A CI run of commit 5de2d71 on
the same circuits, stopped after its whole-driver runs, read 17.8 %, and the run of commit d51d9f5, whose extracted capacitors are
written in one fixed order (see "Figures changed between two runs of the same circuit"), read
20.3 % there and 5.9 to 15.0 % elsewhere, which meets the row. The figure at ss_cold and 5.5 V
still depends on the 5 ns step, and a 1.25 ns step for the whole of `tone_50mw` would about double
its CPU time, so `converge` stays open.

## Bridge locked in State 1 at ss_cold

In the first CI run at ss_cold the bridge went to State 1 as soon as the 0.4 W input was applied
in `dc_load` and stayed there (1.34 W), and `tone_400mw` and `tone_50mw` at PVDD 5.5 V did the
same. Each shifter's reset NMOS had its gate on VDD and its source on IN, so the latch's set node
was pulled down through IN into the `and2_1` output of `mod_logic` (166 uA steady). The reset
device kept only 1.24 V of gate drive and lost to the latch PMOS, so UP_P stayed at PVDD. The old
block bench drove one shifter from an ideal source and passed. The set and reset NMOS now both
have their sources on PGND, the reset is driven by an inverter of IN inside the shifter, and no
latch current reaches IN. `bench/blocks/shifter_chain.sp` drives all four shifters from the real
`mod_logic` into both legs. With the old shifter it reads 5.0 V and 5.5 V at the output of a
shifter whose input is low (ss_cold, PVDD 5.0 and 5.5 V), and with the new one at most 0.107 V at
every corner.

## Shifter chain bench ran for ten minutes

The first chain bench toggled State 1 sixty times through both legs during the VDD sag, with a
0.2 ns step cap, and ran past ten minutes at tt. State 1 is now held during the sag and the
detector clears the latch, so the VDD at which set_b rises is the flip limit. A 2 ns maximum step
without `trtol=1` stepped over the shifter edges and gave negative delays, so the chain bench uses
`trtol=1`, checked against a 0.5 ns step.

## Minimum-width filter spread over corners

The filter's delay line is four full-swing stages, each a kit `inv_4` into a res_high_po and a MIM
capacitor. Plain inverter and MIM stages spread 2.9 times over the corners, and the resistor cuts
that to 2.2 times. Three sizes were tried (inv_2 with 74 kohm and 3 um MIM, inv_4 with 2.6 um MIM,
inv_4 with 74 kohm and 2.4 um MIM). Only the third passes a 9 ns pulse at ss_cold (9.04 ns out), and
it still drops a 5 ns pulse everywhere but at ff_cold and tt with low passives. Dropping every
pulse under 4 ns at the fastest corner and passing 5 ns at the slowest needs a spread under
1.25 times, and the passives alone spread 1.65 times. The 5 ns row stays open.

## First integrator clamp pulled the summing nodes down

The first swing clamp of `integ1` was an NMOS from each summing node to its own output. The
amplifier holds the two summing nodes equal, so nothing carried current on the free side, and in
clipping both summing nodes followed the low output down to 0.72 V (0.13 to 0.18 V in `integ2`
with the same clamp). Each clamp is now a PMOS between the two summing nodes, gated by one output,
so the clamped current crosses from one node to the other and their common mode stays put.

## Clamp conducted in use at ff, 125 C

With low-Vt PMOS clamps, the drawn `integ1` read 10.8 dB instead of 12.0 dB of feedback gain at
ff, 1.98 V, 125 C (`bench/blocks/integ1_core.sp`). The bridge's mid level lifts the summing nodes
about 0.3 V above the outputs, so at a fast, hot corner the low-Vt devices conducted, and with the
amplifier's gain down to 55 dB there, they loaded the integrator. The clamps are now standard-Vt
PMOS. The gain is 12.00 dB at ff, 125 C, and in clipping the summing nodes stay between 0.96 and
1.33 V except at ss_cold and PVDD 3.0 V, where one falls to 0.80 V (`bench/blocks/integ2_step.sp`).
That case is listed.

## Carrier feed-forward amplifier without headroom

The PVDD feed-forward of the carrier compares PVDD/10 with the voltage across a res_high_po unit.
Its first PMOS input pair (1 um by 4 um) left its tail node at 1.56 V at ss_cold, and the slope
current collapsed. The pair is now 4 um by 2 um.

## Bias amplifier margin read 37 deg in the loop bench

With the bias block feeding the loop bench, the bias amplifier's phase margin read 37 deg and the
common-mode margins 31 deg. The bench's 50 kohm output loads of the amplifiers under test were tied
to VCM, so they loaded the bias string's tap, and the common-mode ratio was taken against the
injected voltage instead of the reference pin. The loads now return to the bench's own 0.9 V input
and the ratio is taken against VCM. The margins are 80 deg (bias) and 62 deg (common mode) at tt.
The combination of the injections and the margin arithmetic moved into `tools/loopgain.py`, which
has known-answer tests.

## PVCM moved 80 mV at 20 mA

`pvcm_buffer` moved PVCM by -80 mV while sourcing 20 mA at ss_hot, PVDD 3.0 V, against its 20 mV
budget. Attempt 1 raised the first stage's gain resistor from 1 to 3 Mohm (-39.5 mV, margin 82
deg). Attempt 2 raised it to 8 Mohm (-28.4 mV, margin 69 deg), which is kept. Attempt 3 also widened
the output PMOS by half (-22.8 mV), but the loop margin fell to 28 deg at ss_hot, PVDD 5.5 V, and
it was undone. The row `pvcm_source` stays open at tt and ss_hot, PVDD 3.0 V.

## Rate-controlled gate driver cost more to simulate

A gate driver with a weak turn-on device and a gate-sensed boost brought the peak OUT slope from
9.5 to 3.3 V/ns at tt, PVDD 5.0 V, but its bridge cost 1.16 to 1.24 times more CPU per simulated
microsecond than the first cut (`bench/blocks/bridge_tone.sp`, side by side at tt), and its dead
time at PVDD 3.0 V grew to 6.5 ns at ss_hot. Three attempts were made. Slower turn-on devices
raised the iterations per 10 us from 16350 to 17106. A regenerative pull-down on each enable node
gave 17204. The final weak turn-on and boost cost 1.2 times the first cut. Removing parts of the
bridge in copies showed that the cost follows the number of switching events (about 40 time points
each), not the stiff nodes: the shifters and PVCM buffer alone take 30 % of the first cut's time
points. The first-cut gate driver is kept, and the OUT edge rate and the CPU ratio are listed.

## Replica blind to the drawn bank's fringe

With the drawn `integ1` in `tc_search`, the integrator's time constant came out 7 % long at every
corner (30 % error against the new `integ2`), because Magic extracts about 6.7 % more capacitance
per drawn unit than the bare MIM, and the replica's schematic bank did not have it. Banks that are
not drawn yet now use a unit of 16.18 um as an estimate of the drawn unit with its fringe, and the
error after the search is at most 3.6 %.

The estimate put every bank 6.7 % above the design's 0.5 pF per unit, so the search's range moved
up and `tc_search` ended at code 0, the end of the range, at ss_hot. The drawn unit is now
15.22 um. The extracted capacitance between each bank's top-plate nets and its bottom plate adds
27.5 fF per unit on the P side and 28.1 fF on the N side (5.8 and 5.9 % of the drawn MIM), which
brings a unit to 502 and 503 fF against 502 fF for a bare 15.66 um MIM. The same sum on the
15.66 um layout gave 5.7 and 5.8 %, less than the 6.7 % of the estimate. The replica and the
carrier are back at 15.66 um, and `integ2` takes 19.18 um, 1.5 times that area.

`tc_search` read as follows in `signoff sim` runs of 2026-12-20 outside CI, before and after the
change.

| Corner | Code before | Error before | Code after | Error after |
|---|---|---|---|---|
| tt | 5 | 3.0 % | 6 | 2.0 % |
| ss_hot | 0 | 3.4 % | 1 | 4.2 % |
| ss_cold | 1 | 0.39 % | 2 | 1.1 % |
| ff_cold | 12 | 3.2 % | 13 | 1.2 % |

The 30 mismatch samples at tt found code 6 in every sample, with errors of 1.5 to 2.6 %. The
error at ss_hot grew from 3.4 to 4.2 %. The search now stops there at code 1, one code above the
end of the range, and `integ1` reads 4.2 % long at that code. The carrier's peak at the fixed
code 6 of its bench rose by about 7 %, to 1.42 times PVDD/10 at ff_cold against a limit of 1.45.

## Whole-driver runs spent half their time at trtol = 1

A 23.5 us run of the whole driver at tt with a constant 0.4 W input took 381 s, 63542 iterations
and 12505 time points, 27 % of them rejected. The log showed that ngspice lowers `trtol` from 7 to
1 for the whole circuit as soon as XSPICE devices are present, and the search logic is cosimulated
through them. With `xtrtol=7`, which keeps trtol at 7, and the 20 ns step cap the same run took
158 s, but `tc_search` chose code 14 instead of 1 at ss_cold, because the replica latch's decision
fell between long steps. With the step capped at 5 ns every code matched the `trtol=1` run, and
the run took 204 s with 7034 time points. The whole-driver harness now sets `xtrtol=7` and every
whole-driver bench caps its step at 5 ns, while `tc_search`, which has no bridge, keeps `trtol=1`
and 20 ns steps.

## Convergence runs stopped at their first step

`make converge` divides each whole-driver bench's maximum step by four. With the print step of
`.tran` tied to the maximum step, four of the five benches stopped at 13 ps with "Timestep too
small" on a source node of a gate-driver transistor, with KLU and with ngspice's default solver
alike. ngspice takes its first step from the print step, and with a 5 ns print step and a
1.25 ns maximum step the same start ran, so the decks now keep a 5 ns print step and pass the
maximum step separately, and all five ran. Why the shorter first step fails was not found.

## Figures changed between two runs of the same circuit

Two `.ci/run`s of the same circuits (commits 8b53499 and ef9d2fb) read 3.75 and 6.25 us for the
overload recovery and 34 and 58 idle edges at ff_cold. Magic listed the drawn integrator's
coupling capacitors in a different order on each run, with the last digit of some values
changed, so the matrix was summed in another order, and the runs parted at round-off level at
14.3 us, when the bridge starts. The pulse-width wander then grew the difference. In the
6.25 us run the output had settled by 28 us, as in the other, and one excursion of the
per-period mean to 48 mV at 30.5 us set the figure.

Sorting the capacitors by their nodes was not enough. The CI runs of commits 8854c09 and 5de2d71
(the second stopped after its whole-driver runs), whose circuits are the same, read 30.5 and 17.8 % for the step overshoot at ss_cold and PVDD
5.5 V, and 7.4 and 11.5 % at tt and 3.0 V. Their simulation netlists differed in the names of the
capacitors, in which of its two nodes each capacitor listed first, and in the last digit of one
value. A first attempt at rounding the values printed them with `%g` and dropped the unit, and
Magic writes values above 100 fF in pF (0.1026p), so those became a thousand times smaller. On
the present layout the values written in fF sum to 44 % of the wiring, about the share of the
2011 of 4535 fF that the sign-off's wiring check read then. `layout/core.sh` now converts every value to
fF by its unit, writes it in fixed point to 0.1 aF with its two nodes in order, sorts the lines
and numbers them afresh. Two extractions then gave the same file byte for byte, with 5194.41 fF of
wiring as before, and `signoff/core.toml` passed. The figures that follow the wander (the
overshoot at ss_cold and PVDD 5.5 V, the overload recovery) still depend on round-off, so another
machine's floating point may move them.

## Loop filter winds up in overload

In `overload` at tt the summing nodes stay between 1.05 and 1.24 V (integ1) and at 0.90 V (integ2)
through a 6 dB overdrive, so the clamps hold. The output, however, stayed clipped for about 3 us
after the overdrive ended and then undershot to -3.2 V before it settled near 9 us. With the loop
zero at 63 kHz the recovery grew to 11.3 us (11.75 us with a 1.25 ns step). While the bridge is
clipped, integ1 saturates at about -1.7 V differential and needs about 2 us to unwind after the
release, and all that time integ2 goes on integrating the wrong way, so C2 ends the clip far from
where the loop needs it. integ1 is drawn, so the fix had to come from integ2. The attempts, each an
`overload` run at tt (runs of 2026-12-20 outside CI):

| Attempt | Change in `integ2` | Recovery |
|---|---|---|
| A | output clamps from each output to its own summing node | summing nodes fell to 0.54 V, not run on |
| B | low-side sense devices mirrored into the other summing node, small devices | clipped err still -1.23 V, not run on |
| C | B with wide sense devices, onset 0.66 V differential | 10.25 us |
| D | C with paths through the Rz nodes, so only C2 is driven (back-calculation), onset 0.66 V | 6.80 us |
| D2 | D with onset 0.80 V | 4.25 us, summing node 0.836 V at ss_cold |
| E3 | D2 with longer sense devices and 0.1 uA standing current in the mirrors | end window 3 mV outside the 50 mV band |
| F | E3 with onset 0.90 V | 3.95 us |
| G | F with wider mirror PMOS | 4.85 us |
| H | G with onset 0.85 V | 4.25 us |

H is kept, and read 3.75, 6.25 and 4.25 us in the CI runs of commits 8b53499, ef9d2fb and
e52051c (see the next section): err clips at -0.94 V instead of
-1.70 V, and C2 leaves the clip charged against what
integ1's windup adds afterwards, so the output leaves the clip near 25 us without undershoot. The
loop margin, crossover, 20 kHz loop gain and the clipped summing nodes moved by less than 0.1 deg,
1 kHz, 0.05 dB and 30 mV at tt, ss_cold and ff_cold. The figure sits near the tool's limits,
because the per-period output wanders by about 25 mV at tt before the overdrive as well, and by
about 50 mV at ss_cold and ff_cold, where `tools/recovery.py` finds no settled end window. The
clamp level is set for PVDD 5.0 V, so at PVDD 3.0 V it sits 0.55 V beyond the carrier peak.

## Bridge edges at zero input

At zero input the matched driver must rest in State 3. Both integrators hold their charge with no
DC path, so any differential charge that `integ1` keeps after HOLD falls makes `integ2` ramp err
until the bridge fires. A pulse of width w moves `integ1`'s output by about PVDD w / (Rfb C1), some
12 mV for 10 ns at PVDD 5.0 V, which is more than err's band between the two carriers, so the next
pulse comes from the other side and the driver fires sparse pulses for as long as `integ1` is off
zero. The row `idle_edges` counts the edges in a 10 us window.

Two causes were found, and neither was an offset of the schematic circuit, which rests with
`integ1`'s output at 0.00 mV.

- The time step. The CI run of commit e52051c counted 30 edges at ss_cold and 58 at ff_cold in
  `dc_load`. At each carrier zero crossing both comparators flip a fraction of a nanosecond apart,
  and with a 5 ns step one of them could switch a whole step before its twin, which made a 5 to
  10 ns false pulse that the filter passed. A probe of the idle driver with a 1.25 ns step showed
  no pulse at ss_cold or ff_cold up to 30 us (`signoff sim`, 2026-12-20, outside CI, on commit
  a439f58). ngspice's default `abstol` and `chgtol` did not remove these pulses at 5 ns. The row now
  reads `dc_rest`, a zero-input run of the matched driver on a 1.25 ns step, while `dc_load` keeps
  5 ns for its quiescent current and efficiency.
- The drawn integrator. `integ1` kept 1.15 mV after the reset at tt, and the driver fired near the
  end of the window. Three attempts on the layout are described in the next section: symmetric
  reset tracks (no change), the long tracks in mirrored order (1.62 mV, not kept), and the channel
  drawn in P/N pairs (0.12 mV at tt, kept).

With the channel in pairs, `dc_rest` counted 0 edges at every corner in the CI runs of commits
8854c09 and d51d9f5, and its quiescent current at ff_cold was 1.38 mA against 2.85 mA from
`dc_load`'s false pulses. The 1.25 ns step of `dc_rest` has not been checked against 0.3125 ns
(pending list). With a real offset, as in the mismatch samples of `dc_idle`, the driver fires the
pulses that pay the offset back (12 to 18 edges in 10 us), and `iq_mismatch` judges their current.

## Drawn integrator left off zero after reset

With the drawn `integ1` in the whole driver at zero input, the differential output of integ1 is
left at 1.15 mV at tt after HOLD is released at 13.5 us. integ2 then ramps err at 0.36 mV/us, and
the bridge fires one pulse at 29.78 us. With the schematic `integ1` in the same deck the output
stays at 0.00 mV, so the residue comes from the extracted capacitance.

The reset nets were suspected first. RST and RSTB ran on channel tracks beside OUTN, SN and OUTP,
and so coupled unequally into the two sides. They now have the two tracks nearest the upper row,
each drawn across the whole reset group, and RSTB is labelled so that the extraction names it.
The couplings in fF, from the simulation netlist of `layout/core.sh`:

| Net | SP | SN | OUTP | OUTN |
|---|---|---|---|---|
| RST, before | 0.131 | 0.046 | 0.370 | 1.585 |
| RST, after | 0.132 | 0.122 | 0.340 | 0.338 |
| RSTB, before | 0.372 | 1.930 | 2.217 | 0.635 |
| RSTB, after | 0.199 | 0.207 | 0.506 | 0.494 |

Neither net couples to FBP, FBN or the feedback taps. The channel now uses all 30 of its tracks.

The residue did not move. The output is still 1.15 mV after 16 us and the pulse still falls at
29.78 us. Copies of the tt run with parts of the extracted capacitance of `integ1` removed or
changed show where the residue comes from:

| Extracted capacitance in integ1 | Output at 19 us |
|---|---|
| all | 1.15 mV |
| none | 0.06 mV |
| all except on SP and SN | 0.96 mV |
| all except on OUTP and OUTN | 0.51 mV |
| only on SP, SN, OUTP and OUTN | 0.35 mV |
| all, with SP to OUTN and SN to OUTP set to their mean | 0.51 mV |

The left-edge rule gives the P and N nets different neighbours. The largest single difference is
29.9 fF from SP to OUTN against 6.5 fF from SN to OUTP, because the OUTN track runs beside the SP
track for about 350 um. The internal nodes of the amplifier and the switched groups of the banks
are loaded unequally as well. Tracks in the mirrored order OUTN, SP, SN, OUTP brought the cross
terms to 29.8 and 27.9 fF, but they moved the other couplings and the output rose to 1.62 mV, so
that order was not kept. A fix needs a channel in which each P net and its N partner have mirrored
neighbours over the same length.

The figures come from `signoff sim` runs of a probe of the whole driver at zero input on
2026-12-20, outside CI, and from ngspice runs of copies of the tt folder to 20 us. With the new
reset tracks, ss_cold fires two H and two L pulses, the first at 15.78 us and exactly 5.0 ns wide,
and ff_cold fires seven of each from 21.26 us on, after its output settles at -0.39 mV. These two
corners were not run before the change.

### Channel drawn in pairs

Every P net and its N partner now run on two adjacent channel tracks, both drawn over the union of
their two spans, with a VSS track on either side of the pair. The pairs in the upper half are
OUTP/OUTN, SP/SN, and ZP/ZN with XP/XN on the same two tracks. The pairs in the lower half are
OUTP/OUTN, SP/SN, the switched bank groups PS3/NS3 to PS0/NS0, XP/XN and ZP/ZN. In each half the
P track lies nearer the row on that side, so in the lower half the N track is the upper one. This also keeps the stub
from the common-mode sense capacitor on OUTN, which comes down from above, clear of the stub from
the P bank's bottom plate, which comes up from below at the same x. The resistor nets keep their
tracks beside the reset tracks, where the N resistors repeat the P ones 17.57 um further right, and
the inverter outputs of the bank switches (PT0B to NT3B) share one track beside the lower row for
the same reason. The shields and both VSS tracks run across the whole channel and are joined by a
metal 3 bar at its left end. Every internal net of the channel is labelled, so that the extraction
names it.

The channel grows from 30 to 52 tracks (17 upper, 35 lower). The cell grows from 260.2 to 282.2 um
in height and from 104730 to 114149 um2 in area, and its extracted wiring capacitance from 4.47 to
5.19 pF. The largest P/N differences in fF, from the simulation netlist of `layout/core.sh`, with
the earlier layout extracted again with the same labels:

| Coupling | P before | N before | P after | N after |
|---|---|---|---|---|
| SP to OUTN, SN to OUTP | 29.88 | 6.83 | 2.74 | 2.77 |
| SP to PS3, SN to NS3 | 76.90 | 56.71 | 65.13 | 66.00 |
| OUTP and OUTN to CMS | 28.38 | 9.77 | 7.77 | 8.44 |
| OUTP and OUTN to IB | 11.55 | 28.17 | 12.09 | 11.92 |
| XN to SP, XP to SN | 11.07 | 0.34 | 0.96 | 0.53 |
| SP and SN to VSS | 45.06 | 56.97 | 124.68 | 127.09 |
| XP and XN to VSS | 13.76 | 14.11 | 35.05 | 31.36 |
| ZP to SP, ZN to SN | 1.15 | 5.56 | 1.90 | 0.37 |
| SP and SN, total | 733.19 | 709.76 | 799.14 | 797.21 |
| OUTP and OUTN, total | 1283.87 | 1316.88 | 1333.37 | 1331.46 |

Of the couplings of every pair member to every named net, and the pair totals, 96 differed by more
than 5 % and 0.5 fF before and 18 after. The largest differences left, on XP and ZP against XN and
ZN, probably come from outside the channel. The stubs of the compensation capacitors come down over the upper
row at x = 124 and 141 um on the P side and 168 and 185 um on the N side, and so pass over
different transistors of the amplifier.

The probe of the whole driver at zero input gives:

| Corner | Output at 16 us | err slope | Pulses up to 30 us |
|---|---|---|---|
| tt, before | 1.61 mV | -0.56 mV/us | one L at 24.28 us, one H at 24.78 us |
| tt, after | 0.12 mV | -0.04 mV/us | none |
| ss_cold, after | 0.02 mV | -0.01 mV/us | none |
| ff_cold, after | 0.28 mV | -0.10 mV/us | four H and four L, the first L at 17.27 us |

At tt the output stays between 0.115 and 0.121 mV from 16 us on, which is still above the 0.1 mV
aimed for. A copy of the tt run in which each coupling of a P net and its mirror on the N side are
both set to their mean gives 0.08 mV, against the 0.06 mV found earlier with no extracted
capacitance at all. About two thirds of what is left at tt therefore does not come from the
couplings between named nets.

At ff_cold the bridge fires from 17.27 us on. A copy of that run with the couplings set to their
means in the same way still leaves 0.21 mV at 15 us and fires from 16.26 us on, so these pulses do not come from the
channel's couplings. They were not traced further.

`layout/core.sh` reports 0 Magic and 0 KLayout DRC errors and a unique LVS match, and
`signoff run` of the drawn integ1 passes with a feedback gain of 12.03 dB. The probe figures come
from `signoff sim` runs on 2026-12-20, outside CI, with the sign-off options of that date, which
also gave the before figure at tt. The copies with the couplings set to their means were run in
ngspice directly on the same day. ss_cold and ff_cold were not run before the change with these
options, and the whole-driver sign-off benches were not run with the new channel.

## Carrier servo with 28 deg of phase margin

The carrier's centring servo fed its summing node through the 2 Mohm of its feedback zero alone
above 27 kHz, and the node's own capacitance (the amplifier's input, the 1 pF filter node behind
500 kohm, the resistors) put a pole below its 1.3 to 2.4 MHz crossover. `ota_loop` did not open
the servo, so `ota_dm_pm` passed without it. With the servo opened at its inputs, around the real
carrier at codes 0 and 15, it read 27.7, 30.9, 28.1 and 25.1 deg at tt, ss_hot, ss_cold and
ff_cold. A 0.1 pF MIM capacitor across each 2 Mohm resistor makes the feedback capacitive there,
and the servo now reads 92.5, 93.5, 97.2 and 90.9 deg (crossed corners 89.2 to 95.2 deg). Its
common-mode loop reads 68.6 to 81.6 deg in a run of its own, because with the differential
injection on as well it read 18 deg at tt.

With the servo damped, the triangle's peak at code 6 fell by about 4 % (1.033 to 0.988 of PVDD/10
at tt, PVDD 5.5 V), the centre at CLK duty 45 and 55 % moved from at most 1.24 to 1.45 mV
(ss_hot), and the start from a stopped clock took at most 1 us longer (21 to 37 us to within 20 mV).
The figures come from `signoff sim` runs of `ota_loop`, `carrier_wave`, `carrier_duty` and
`carrier_start` on 2026-12-21, before and after the change.

## PVCM buffer with 11 deg of phase margin at 20 mA

`pvcm_loop` ran the buffer with no load current, where the 1 uF capacitor sets a crossover of 3 to
22 kHz. The output devices' transconductance rises 20 times sinking 20 mA and 57 times sourcing it
(tt, PVDD 5.5 V), and the crossover with it, to 115 to 342 kHz, past the poles of the output gate
nodes. Sinking is worse: the floating NMOS of the class-AB pair turns off, the NMOS gate node is
left with no resistance of its own, and its gain rises to 66 dB with a pole between 10 and 30 kHz.
Opened at the gate of the input pair by double injection, the buffer read 11.0 to 14.4 deg sinking
at PVDD 5.5 V and 36.7 to 45.5 deg sourcing.

Three changes were tried before the kept one (`signoff sim` of `pvcm_loop` and `pvcm_dc` at tt,
ss_hot, ss_cold and ff_cold, PVDD 3.0 and 5.5 V). An 8 Mohm resistor from the NMOS gate to its
translinear reference gave 20.6 to 47.1 deg sinking and moved the sink figure from 9.2 to 16.5 mV at
ss_hot, PVDD 3.0 V. The 8 Mohm gain resistor split into 2 and 6 Mohm with 20 pF across the 6 Mohm,
and the same at the NMOS gate, gave 54.9 deg at worst. A series 1.5 Mohm and 30 pF from each gate to
its own rail gave 50.3 deg at worst (sourcing at ss_cold, PVDD 5.5 V).

Kept: the gain resistor is 1.5 plus 6.5 Mohm with 29 pF of MIM across the 6.5 Mohm, and the NMOS
gate has a series 1.5 Mohm and 29 pF to PGND. Above about 5 kHz each gate node sees 1.5 Mohm, so the
crossover at 20 mA stays below the gate poles, and the dc gain is unchanged: pvcm_source and
pvcm_sink read the same to 0.01 mV. The margin is 60.7 to 80.0 deg over the three loads, the four
corners and both PVDD; with no load it fell from 69.7 to 88.8 deg to 63.5 to 70.6 deg, because the
lag's poles and zeros (0.8 to 4.5 kHz) sit near the crossover there (2.0 to 8.4 kHz). They also give
the settling a slow tail: start-up to settled PVCM went from 18.5 to 22.5 us in the CI run of
b1fe2c6 to 53.3 to 90.7 us in `signoff sim` of `startup` (row: at most 500 us), and a 10 mA load
step at tt, PVDD 3.0 V moved PVCM by at most 30.5 mV instead of 21.2 mV (a transient run of the
buffer alone). Sinking 20 mA, the closed-loop impedance at PVCM peaks at most 1.2 times above the
bare capacitor's, against 4.4 times before (an AC run of the buffer alone at tt and at ss, 125 C).

## Bridge gates above their rating in the package

The fixture had 80 mohm of bond wire on five pins, no inductance, and the die had no decoupling.
With the plan's package on every pin (`bench/package.spice`), `bridge_package` read gates at up to
7.07 V at tt, PVDD 5.0 V (7.19 V at ss_cold, 7.56 V at ff_cold, and the ss_hot run stopped with the
timestep too small on die PVDD), against the g5v0d10v5 rating of 5.5 V. Die PVDD to PGND swung
from 0.48 to 1.41 times PVDD, die PGND moved up to 1.50 V from VSS, and the shifters and drivers
made up to 34 edges with no input edge (`signoff sim` at every corner and PVDD 3.0, 5.0 and 5.5 V,
commit fea707c). The gate drivers drew their edge charge, and the legs their commuting load current,
through the 2 nH of the PVDD and PGND pins, and the A and B gates returned theirs through the 2 nH
PVCM pin, whose die node swung from -0.6 to 5.8 V.

Kept: each leg carries 1 nF from die PVDD to PGND, half of it through 2 ohm so that the pins'
ring is damped, and 0.25 nF from PVCM to each rail through 2 ohm, as metal-3 and metal-4 MIM
stacked in pairs (0.37 mm2 a leg). Every row met at PVDD 3.0 V. At every PVDD die PVDD to PGND
stayed between 0.91 and 1.08 times PVDD and no edge came without its input. At PVDD 5.0 V the
gates read 5.66 to 5.76 V, and die PGND moved 0.21 to 0.26 V from VSS (0.24 to 0.30 V at 5.5 V)
against the plan's 0.2 V (`signoff sim` at every corner, before the CI run). Without the 2 ohm on
the PVCM capacitors the gates read the same within 0.02 V and die PGND moved up to 0.04 V more, and
a 24 us copy of `tone_400mw` took 1.2 times the CPU time.

Tried and not kept (copies of the bench at tt, PVDD 5.0 V, and at ss_cold for the last):
- 1 nF or 2 nF from PVDD to PGND alone: 5.94 and 5.82 V, PGND 0.74 and 0.65 V from VSS, 10 and 8
  false edges, with PVCM's die node still swinging over 5 V.
- The A and B gate falling edge four times slower (about 5 ns, the plan's first lever): 5.75 V and
  PGND 0.36 V from VSS. A and B then took OUT from a body diode later and pulled more current
  through PVCM. A rising edge four times slower let OUT lift GC 1.2 V above PVDD (6.07 V) and made
  6 false edges.
- P and N turned on at a half to a sixth of their drive, alone and with the shorter enable delay
  below: 5.57 to 5.73 V. The fastest OUT edges (9 to 13 V/ns) are those that A and B and the load
  current make, not P and N.
- The enable delay of A and B cut from about 2 ns to 0.3 ns: 5.64 V at tt and 5.66 V at ss_cold.
  With a 20 kohm filter added on the gates that sense GC, the filtered node took kicks from the
  sensing devices and read 5.82 to 5.99 V at every corner.

What remains at PVDD 5.0 V belongs to the bridge itself, and a copy of the bench with the package's
inductance removed still read 5.96 V at tt. In N's dead time with load current out of OUT, OUT
sits a body diode (0.6 to 0.7 V) below PGND while GC is at PVDD, so A's gate-to-well is PVDD plus
the diode; and OUT's edges lift GC up to 1 V above PVDD through A's gate, which is accumulated
against its well on OUT, so the NMOS of the gate driver that sense GC see it against PGND. The row
stays on the pending list.

## Gate voltages of the whole driver read on the 5 ns step

`tone_400mw` read the largest gate voltage of the g5v0d10v5 devices at 7.87 to 9.09 V (.ci/run of
commit bfa25c1, 8.40 V at tt), each time between the gate and the source of XNcn2, inside the NAND
stack that enables A and B in a gate driver. A 69 us copy at tt that wrote the driver's nodes out
showed the stack's inner nodes c_enable_b_1 and c_enable_b_2 at 7.3 and 8.4 V, 3.4 V above PVDD,
and was first read as GP's edges pumping the floating nodes up. It was not the circuit. The stack's inner nodes are held only by junctions and overlap capacitance, and on
the 5 ns step a charge error below the solver's tolerance moves them by volts.

Kept: `driver_gate`, the same tone on a 1 ns step up to 44 us, judges the row, and the 5 ns
reading of `tone_400mw` stays as `driver_gate_5ns` beside it. Runs of the 69 us tone at tt, each
alone on a core: 5.68 V on a 1 ns step (`signoff sim`, 29.8 CPU minutes), 5.69 V with reltol
0.8e-3, and 5.69 V on a 0.5 ns step (49.5 CPU minutes). In each the worst pair is XNpn1 of a
driver, whose gate is GC and whose body is PGND; GC rose up to 0.98 V above die PVDD, and the
largest readings came at the tone's two peaks, 38.0 and 62.5 us on the 1 ns step, once in each
leg. `driver_gate` read 5.68 V at tt (`signoff sim`, 17.9 CPU minutes). That is the mechanism of
`package_gate` (the section above), and it stays on the pending list with it. The 1 ns run is at tt only; the
other corners are read on the 5 ns step alone.

## Common-mode switches starved at PVDD 3.0 V

`tone_50mw` ran at PVDD 3.0 V but was judged there on its gain alone, which the loop holds. With
a row on the per-period output common mode of the same run (`output_cm_50mw`, 100 mV), the driver
read 679 mV at ss_hot and 27.7 mV at tt, with 69.5 % efficiency at tt (`signoff sim` of
`tone_50mw` at PVDD 3.0 V on 2026-12-22, before the change below). A copy of `bridge_package` at
PVDD 3.0 V read -315 mV at tt and -289 mV at ss_hot in its first periods of State 1 and State 3.

Cause: A and B had their drains joined on MID and their wells on their outer terminals, A's on OUT
and B's on PVCM. In N's dead time, with the load current out of OUT, OUT fell a body diode below
PGND and A's p+ drain on MID forward-biased into its well on OUT, so the kit's vertical PNP took
MID's charge into the substrate and held MID a junction above OUT. When GC fell, the current from
PVCM to OUT had MID as A's source, so A's drive was V(MID), a few hundred millivolts: A stayed
nearly off while B fed the forward-biased junction, whose PNP passed the current to the substrate,
and the PVCM buffer supplied it from PVDD. Hot, the junction opens at a lower voltage. At PVDD
5.0 V, B lifts MID far enough for A to turn on, so only PVDD 3.0 V showed it. An operating point
with 0.1 A through the pair read 0.66 to 1.10 ohm (tt, and ss and ff at -40 and 125 C), with the
old wells as with the new, so no DC bench can see it.

Kept: A and B are joined at their sources (MID), and both wells sit on MID. A p+ drain of the pair
then stands at most the pair's own drop above its well while the pair is on (at most 0.31 V, where
the junction passes under 10 uA at ss, 125 C; `bridge_package`, new row `package_cm_junction`, 0.4
V), and OUT falling below PGND reverse-biases OUT's junction, so A's drive stays near PVCM. While
the pair is off, MID rests a junction below the higher of OUT and PVCM; OUT's rise to PVDD charges
the well through OUT's junction, outside State 3. `signoff sim` of `tone_50mw` at PVDD 3.0 V then
read 25.7 mV and 78.2 % at tt and 36.2 mV and 75.6 % at ss_hot on the 5 ns step (24.9 mV and 78.4 %,
29.8 mV and 76.1 % on the 1.25 ns step of the next section); `bridge_package` read 5.54 to 5.60 V on
the gate row at PVDD 5.0 V (5.66 to 5.76 V before) and die PGND 0.07 to 0.18 V from VSS at every
PVDD (0.21 to 0.30 V before at 5.0 and 5.5 V), and `driver_gate` read 5.52 V at tt (5.68 V before);
both gate rows stay above 5.5 V. The 0.4 W common mode of `tone_400mw` at tt rose from 15.0 mV with
the old pair to 34.2 mV (`signoff sim`, same harness), within 100 mV; its largest per-period errors
sit at the tone's peaks, and the cause has not been analysed.

The whole-driver harness presets MID on PVCM, and the outputs, the package's output nodes and the
legs' decoupling at their State 3 rest: with MID at zero the `uic` start forward-biased B's drain by
PVDD/2 and stopped the first step, and with MID alone preset, A charged OUT from zero at once and
`overload` stopped at 50 ps at ff_cold. With the whole State 3 preset, 1 us copies of `dc_load`,
`dc_rest`, `tone_50mw` (PVDD 3.0 and 5.5 V), `tone_400mw`, `supply_loss` and `overload` started
at every corner, and of the three `dc_idle` samples at tt.

## Step overshoot at ss_cold, PVDD 5.5 V, on the 5 ns step

With the common-mode pairs joined at their sources, the `.ci/run` of commit d95cf28 read 31.8 %
for the small-step overshoot at ss_cold and PVDD 5.5 V against 25 %, with 3.7 to 15.8 % at the
other corners and supplies. The figure follows the per-period output wander after the step, which
the 5 ns step does not resolve (the section on figures changed between two runs). `signoff sim` of
`tone_50mw` at that corner read 7.3, 8.6 and 7.6 % with 2.5, 1.25 and 0.625 ns steps, a scatter
of 1.3 points without a trend, and the 1.25 ns run took 563 s against the 5 ns run's 359 s.

Kept: `tone_50mw` caps its step at 1.25 ns.

## Summing-node rows voided by an unsettled recovery

The overload post exited with an error whenever the output had not settled by the end of its
window, and the sign-off then had no value for any of the run's figures, the summing-node range
included. Two runs of the present circuit, whose extracted `integ1` differed in the last digit of
one capacitor, read the recovery at ss_cold as not settled (`signoff sim`, 2026-12-22) and as
8.75 us (the `.ci/run` of commit 719142a), so the summing-node rows had no value in one and were
met at every corner in the other (0.89 to 1.31 V at ss_cold). The summing-node range is read over
the same window either way.

Kept: `tools/recovery.py` prints the summing-node range always, and leaves out the recovery time
when the output has not settled, so that row alone has no value and fails. On the unsettled
ss_cold run it reads 0.886 to 1.307 V.

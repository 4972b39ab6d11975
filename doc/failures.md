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

## Step overshoot over 25 % at PVDD 5.5 V

With R2 equal to Rz, the small-step overshoot of the loop was 12.3 % at PVDD 3.0 V and 26.5 % at
5.5 V at tt (`tone_50mw`). The switching ripple on err raises the modulator's small-signal gain,
most at the top of the PVDD range, so the real crossover sits above the 443 kHz of the plain
arithmetic. Attempt 1 raised R2 to 1.25 Rz, which moves the crossover down by a fifth and leaves
the zero in place. tt then gave 12.0 % at 3.0 V and 18.8 % at 5.5 V, and the CI run gave at most
24.3 % at every other point but 42.0 % at ss_hot and 5.5 V. That row stays open.

## Bridge locked in State 1 at ss_cold

In the CI run at ss_cold, the bridge went to State 1 as soon as the 0.4 W input was applied in
`dc_load` and stayed there (1.34 W), and `tone_400mw` and `tone_50mw` at PVDD 5.5 V did the same.
`tone_50mw` at PVDD 3.0 V works at ss_cold. In `supply_loss` the bridge was locked before VDDA
dropped, and it stayed locked with VDDA gone. The level shifter alone switches in both directions
at ss_cold (`bench/blocks/level_shifter_delay.sp`). The cause has not been found yet.

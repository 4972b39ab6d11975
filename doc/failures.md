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

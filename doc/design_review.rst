Design review
=============

The plan of ketlev was reviewed before any circuit was designed. The reviewers had no part in the
plan and worked from the requirements and the plan alone, by reading and arithmetic. Each finding
below was checked against the kit's model files and fixed in the plan before design started, and
no requirement was eased. A second reading of the plan later added the cases C1 and C2.

The column "Covered" says whether the named bench or test runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With B on and A off in the high state, A's body diode (the emitter of the kit's vertical PNP)
       clamps OUT to PVCM in each dead time, so PVCM must feed (1+beta) times the load current and
       the substrate takes beta times it: 35 to 70 mA at 0.4 W, beyond the 20 mA buffer.
     - A and B share one gate and are on only in the mid state, so their joined drains float
       whenever they are off. Dead-time current flows through P's or N's own diode. The kit's
       pnp_05v5 sits at every power PMOS drain that can forward-bias.
     - ``tone_400mw`` (cm_error_mv, with the PNPs in the netlist) and ``dc_load``
       (efficiency_pct), every corner. Runs in CI.
   * - R2
     - high
     - With VDDA lost or the comparators unbiased and resting low, the decode L = not c1 and not c2
       gave L = 1 after the search, so 5 V DC stayed across the speaker.
     - The second comparator's output is inverted (C2N). H = C1 and not C2N, L = C2N and not C1,
       so both low or both high decode to State 3. Comparator outputs rest low when unpowered.
     - ``supply_loss`` (vdda_loss_mv under 50 mV), every corner. Runs in CI. Missed at ss_cold,
       where the bridge was already locked in State 1 (see the pending list).
   * - R3
     - high
     - A loop zero at a third of the top crossover left the lowest crossover at 1.3 times the zero,
       with 33 to 39 % overshoot against the 25 % row.
     - Zero near 65 kHz, a third of the lowest crossover. At least 60 degrees at the lowest
       crossover with every delay counted. Crossover 200 to 520 kHz. Carrier amplitude referred to
       VREF, not VDDA.
     - ``tone_50mw`` (overshoot_pct, gain_db) at PVDD 3.0 and 5.5 V, every corner. Runs in CI.
   * - R4
     - high
     - The CI budget did not add up: 240 to 420 CPU minutes, 30 to 52 minutes on 8 cores.
     - A run table, a reduced time-constant bench, shared benches for related figures, one signal
       period for the 20 kHz figures, and a reduced start-up circuit.
     - The CPU time of each bench and of the CI run, recorded in the README at each landing.
   * - R5
     - medium
     - The time-constant budget summed to exactly 8 % with a 10 mV continuous comparator on the
       replica, and the 16 to 32 bank only just spanned the RC spread.
     - ``tc_comparator`` is a preamplifier and latch, strobed by the clock edge that ends the
       charge and auto-zeroed in each reset period. Threshold at 0.632 of VREF with a one-period
       replica. Bank of 16 to 31 units. Total 6.6 %.
     - ``tc_search`` (tau_error_pct) at every corner and in 30 mismatch samples. Runs in CI.
   * - R6
     - medium
     - At zero input the two comparators race at each carrier zero crossing, and 2 ns pulses on H
       and L toggle the power gates, adding about 1 mA and ending the idle short.
     - A minimum-width filter of kit cells and a poly RC drops pulses under 4 ns on H and L, with
       equal delay for both.
     - ``dc_load`` (iq_ma, offset_mv, idle_edges) at every corner. Runs in CI.
   * - R7
     - medium
     - A and B get only PVCM as gate drive. At PVDD 3.0 V, ss, -40 C a pair sized at 5.0 V reaches
       2 to 2.5 ohm per leg and costs 1.7 dB of loop gain.
     - A plus B is budgeted at 1.2 ohm per leg at PVDD 3.0 V, ss, -40 C and 112 mA, and the loop's
       crossover budget includes it.
     - ``tone_50mw`` (gain_db at PVDD 3.0 V) at every corner. Runs in CI. The model's share
       (thdn_db at PVDD 3.0 V) waits for the model.
   * - R8
     - medium
     - A latch level shifter holds its last state when VDD is lost, or starts at random when PVDD
       comes first, so 5 V DC can stay across the speaker.
     - A PVDD-domain detector of at most 2 uA forces each leg to mid while VDD is absent.
     - ``supply_loss`` (vdd_late_mv, vdd_drop_mv under 50 mV), every corner. Runs in CI.
   * - R9
     - medium
     - A carrier that integrates the clock swung on VDDA puts the amplifier's summing nodes below
       its input range at ss, -40 C, and makes the triangle follow VDDA by 10 %.
     - The carrier integrates currents of VREF/R, switched by the clock, with its summing nodes
       inside the amplifier's range.
     - ``ota_loop`` and ``tone_50mw`` at ss_cold. Runs in CI.
   * - R10
     - medium
     - A dual-difference comparator decides at 0.4 to 0.5 W with both input pairs saturated, so
       mismatch sets the edge.
     - Each comparator first sums err and the triangle in a matched res_high_po network (the
       Zhang paper, Section IV-B), then compares one differential signal.
     - ``tone_400mw`` (load_w, cm_error_mv) at every corner. Runs in CI. ``agreement`` waits for
       the model.
   * - R11
     - medium
     - res_high_po rises 9 % from -40 to 125 C and the MIM capacitor does not, so a search made
       cold is 9 % off when the part is hot.
     - Stated in the datasheet. A tracking mode is planned once the specification is built.
     - Not covered yet. The run that searches at -40 C and measures at 125 C is on the pending
       list.
   * - C1
     - medium
     - A triangle integrated from the clock with only a leak resistor for its DC level moves off
       centre with a small clock duty error (0.8 V at 52 % with a 10 us leak), so the bridge
       rests in State 3 over a wide band and the modulator gain halves.
     - The carrier has no leak. A slow DC servo, a second amplifier run as an integrator, holds the
       triangle's mean at zero. The clock duty range is 45 to 55 %.
     - ``carrier_wave`` (centre_duty45_mv and centre_duty55_mv within 20 mV), every corner. Runs
       in CI. The whole driver and the model at both ends of the duty range are on the pending
       list.
   * - C2
     - medium
     - ``dc_load`` runs without mismatch, so the offset reads near zero whatever the design, and the
       idle current misses the switching that a real offset causes.
     - ``dc_load`` also runs at tt in three fixed-seed mismatch samples of the whole driver, and
       reports the worst offset and idle current.
     - ``dc_load`` rows iq_mismatch and offset_mismatch, both reported. The samples run in CI, but
       their operating point does not converge yet (see the pending list).

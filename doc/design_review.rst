Design review
=============

The plan of ketlev was reviewed before any circuit was designed. The reviewers had no part in the
plan and worked from the requirements and the plan alone, by reading and arithmetic. Each finding
below was checked against the kit's model files and fixed in the plan before design started, and
no requirement was eased. A second reading of the plan later added the cases C1 and C2. The review
of the first cut (D1 to D18) and the review of the plan changed after it (P1 to P5) follow in a
second table.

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
     - A and B share one gate and are on only in the mid state, so their joined sources and
       wells float whenever they are off. Dead-time current flows through P's or N's own diode. The kit's
       pnp_05v5 sits at every power PMOS drain that can forward-bias.
     - ``tone_400mw`` (cm_error_mv, with the PNPs in the netlist) and ``dc_load``
       (efficiency_pct), every corner. Runs in CI.
   * - R2
     - high
     - With VDDA lost or the comparators unbiased and resting low, the decode L = not c1 and not c2
       gave L = 1 after the search, so 5 V DC stayed across the speaker.
     - The second comparator's output is inverted (C2N). H = C1 and not C2N, L = C2N and not C1,
       so both low or both high decode to State 3. Comparator outputs rest low when unpowered.
     - ``supply_loss`` (vdda_loss_mv under 50 mV, with supply_running showing that the bridge ran
       first), every corner. Runs in CI.
   * - R3
     - high
     - A loop zero at a third of the top crossover left the lowest crossover at 1.3 times the zero,
       with 33 to 39 % overshoot against the 25 % row.
     - Zero near 65 kHz, a third of the lowest crossover. At least 60 degrees at the lowest
       crossover with every delay counted. Crossover 200 to 520 kHz. Carrier amplitude referred to
       VREF, not VDDA. Built with the zero at 63 kHz and the crossover near 300 kHz, once the
       carrier made the modulator gain 10 at every PVDD.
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
     - ``dc_load`` (iq_ma, offset_mv) and ``dc_rest`` (idle_edges, on a 1.25 ns step that resolves
       the race) at every corner. Runs in CI.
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
     - Each comparator first sums err and the triangle in a matched res_high_po network (as in
       "A High-Linearity and Low-EMI Multilevel Class-D Amplifier", Section IV-B), then compares
       one differential signal.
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
     - Rows iq_mismatch (at most 3 mA) and offset_mismatch (reported) on ``dc_idle``, in CI. The
       samples now start without an operating point and run to the end (see D9).

Review of the first cut
-----------------------

The landed first cut was reviewed from its netlists and benches, and each fault below was shown by
a short simulation of a copy of the project. The plan was changed where the cause lay in it, and the
changed plan was read again (P1 to P5). The column "Covered by" names the bench or test and says
whether it runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - At ss_cold, PVDD 5.0 and 5.5 V, each level shifter's reset NMOS (gate on VDD, source on IN)
       pulled its latch's set node down through IN into the ``mod_logic`` output, lost to the
       latch PMOS, and left P on: the bridge locked in State 1. The block bench drove one shifter
       from an ideal source and passed.
     - Set and reset NMOS both have their sources on PGND, and the reset is driven by an inverter
       of IN inside the shifter, so no latch current reaches IN.
     - ``shifter_chain`` (all four shifters from the real ``mod_logic`` into both legs, rows
       shifter_lock, shifter_delay, shifter_static), every corner and PVDD. Runs in CI. The planted
       fault ``shifter_reset_into_input`` puts the old reset back and is caught by
       vdd_detector_margin.
   * - D2
     - high
     - The step overshoot had not converged in time step: 60.5 % with 20 ns steps against 17.4 % with
       2 ns at tt, PVDD 5.5 V.
     - Every whole-driver bench sets its maximum step from a run at tt with a four times smaller
       step (``make converge``), and the README gives both figures.
     - ``tone_50mw`` (overshoot_pct) at every corner, in CI; ``make converge`` outside CI, run at tt
       for all five whole-driver benches (README). The overshoot had also been read through a
       half-period window that caught two pulses at once; it is now averaged per carrier period.
       The idle edges and quiescent current are not shown converged at 5 ns (pending list), so
       the idle edges are counted in ``dc_rest`` on a 1.25 ns step. With a 1 nA and 0.1 fC
       tolerance floor the overshoot at ss_cold read 35 % against 4 to 10 % with ngspice's
       defaults, which the whole-driver harness now keeps.
   * - D3
     - high
     - With a fixed 0.5 V carrier the modulator gain, the crossover and the ripple on err scaled
       with PVDD.
     - The carrier's slope current follows PVDD through a res_high_po divider and a
       voltage-to-current converter on a resistor matched to the loop's, so Atri = PVDD/10.
     - ``carrier_wave`` (carrier_amplitude at PVDD 3.0 and 5.5 V) and ``tone_50mw`` at both PVDD,
       every corner. Runs in CI.
   * - D4
     - medium
     - The minimum-width filter (AND of the signal and its delayed copy) delayed only the rising
       edge, so passing pulses were shortened by 5 to 8 ns.
     - A majority gate of the signal, its copy delayed through four full-swing stages, and its own
       output, so both edges are delayed alike.
     - ``mod_logic_filter`` (3.5 ns dropped, 9 and 20 ns kept within 1 ns, H and L skew), every
       corner, in CI. The 5 ns pulse is dropped at slow corners and is on the pending list.
   * - D5
     - medium
     - With the bridge held in State 2 the ``integ1`` summing node reached 1.99 V and forward-biased
       p+ junctions. Clipping recovery had no bench.
     - PMOS clamps between the two summing nodes of each integrator, gated by the outputs.
     - ``integ2_step`` (integ1 and integ2 summing nodes with the bridge held clipped), every corner,
       and ``overload`` (recovery time, summing-node range) at tt, in CI. The loop filter still
       wound up until ``integ2`` got output clamps that drive C2 back while the bridge is clipped
       (3.75 to 6.25 us at tt over three CI runs whose round-off differed). The other corners of ``overload`` are on the pending list.
   * - D6
     - medium
     - ``supply_loss`` passed with a bridge that never ran, and ``carrier_wave`` with a stopped
       carrier.
     - Rows on the output before the faults and on the carrier's amplitude and frequency.
     - ``supply_loss`` (supply_running, supply_held) and ``carrier_wave`` (carrier_amplitude,
       carrier_frequency), every corner. Run in CI.
   * - D7
     - medium
     - ``carrier_wave`` and ``ota_loop`` took ideal bias currents and an ideal VCM.
     - Both take their currents and VCM from ``bias``, fed from VREF through 1 kohm.
     - ``carrier_wave``, ``carrier_duty`` and ``ota_loop``, every corner. Run in CI.
   * - D8
     - medium
     - Few wire loads, no resistance in the power paths, and none on the gate nets.
     - Estimated metal resistance of OUT, PVDD and PGND inside ``power_stage``, the package in the
       harness (D15), and capacitance on the long nets of ``ketlev``. The gate-net estimates came
       with the rate-controlled driver, which was not kept.
     - The whole-driver benches, every corner, in CI. Gate-net loads are on the pending list.
   * - D9
     - medium
     - The ``dc_load`` mismatch samples never converged, and ``iq_mismatch`` was made a stretch row.
     - Whole-driver benches start from a defined state with ``uic`` (PVDD and PVCM preset, VDD
       and VDDA ramped from zero, bridge gates preset to State 3), with no operating point.
       ``iq_mismatch`` gates at 3 mA again.
     - Three mismatch samples at tt (iq_mismatch, offset_mismatch), in ``dc_idle``, the zero-input
       part of ``dc_load`` alone. Runs in CI. All three ran to the end and met 3 mA.
   * - D10
     - high
     - A whole-driver run cost 8.6 s per simulated microsecond, and CI took 75 minutes or more.
     - Runs start without an operating point, save only what they measure, and the bench budgets
       were set again. The drawn integrator is simulated with its parallel fingers merged, and
       every bench solves with KLU. A rate-controlled gate driver was tried and cost more (see
       ``doc/failures.md``).
     - The README's CPU table and the side-by-side run of ``tone_400mw`` (2.1 times less CPU).
       Not met: the CPU budget and the 2.5-fold cut are on the pending list.
   * - D11
     - low
     - PVCM moved -80 mV sourcing 20 mA at ss_hot, PVDD 3.0 V.
     - Eight times the first stage's gain resistance.
     - ``pvcm_dc`` (pvcm_source, pvcm_sink at PVDD 3.0 and 5.5 V), every corner, in CI. At tt and
       ss_hot, PVDD 3.0 V it still reads -22.6 and -28.4 mV, which is on the pending list.
   * - D12
     - low
     - The Middlebrook combination and worst pick in ``ota_loop``, the phase unwrap in
       ``pvcm_loop`` and the tau arithmetic in ``tc_search`` had no known-answer test.
     - The arithmetic moved into ``tools/loopgain.py`` and ``tools/tau.py``.
     - ``tests/test_loopgain.py`` and ``tests/test_tau.py``, in CI.
   * - D13
     - medium
     - The carrier's servo amplifier had 25 to 31 deg of margin, and ``ota_loop`` did not open it.
     - 0.1 pF across each 2 Mohm servo feedback resistor, 91 to 97 deg.
     - ``ota_loop`` (ota_dm_pm) opens the servo, every corner, in CI.
   * - D14
     - medium
     - At 20 mA the PVCM buffer had 11 to 46 deg of margin, and ``pvcm_loop`` ran it unloaded.
     - A lag network on each output gate, 61 to 80 deg.
     - ``pvcm_loop`` (pvcm_pm) at no load and 20 mA either way, every corner, in CI.
   * - D15
     - high
     - With the package's inductance, bridge gates reached 7.6 V and die PGND 1.5 V from VSS.
     - 1 nF per leg, PVDD to PGND, half damped; 0.25 nF, PVCM to each rail.
     - ``bridge_package`` and ``tone_400mw`` in CI; PVDD 5.0 V misses (pending).
   * - D16
     - medium
     - On the 5 ns step the gate drivers' stack nodes read up to 9.1 V, the solver's error.
     - The whole driver's gate row reads a 1 ns step.
     - ``driver_gate`` at tt in CI; ``driver_gate_5ns`` beside it; both miss (pending).
   * - D17
     - low
     - The README claimed an idle channel rests shorted and the trim holds, unqualified.
     - It states offset bursts, the held code's cold-to-hot miss, and CLK running under RST_N.
     - ``dc_idle`` in CI; ``tau_drift`` pending.
   * - D18
     - high
     - At PVDD 3.0 V, A's drain forward-biased into its well on OUT, starving A's drive.
     - A and B joined at their sources, both wells on MID.
     - ``output_cm_50mw``, ``package_cm_junction``, every corner, CI.
   * - P1
     - high
     - A VDD-absent detector tripping near 1 V left a band of VDD where neither input could flip
       the latch, so a leg held high stayed high.
     - The detector is a scaled copy of the input NMOS with its gate on VDD (eight units in series
       against an eighth of the latch current), so it trips while the input pair still has twofold
       margin.
     - ``shifter_chain`` (vdd_detector_margin, vdd_sag_leg) and ``supply_loss`` (VDD sagging
       through 1.6 to 1.0 V with a leg held high), every corner. Run in CI.
   * - P2
     - medium
     - Only P and N had a controlled turn-on rate, so A and B turned on at 5 to 10 V/ns.
     - A rate-controlled driver for P, N and GC was designed and reached 2 to 3.6 V/ns, but it cost
       more CPU and longer dead times at PVDD 3.0 V, and was not kept.
     - Not covered. The OUT edge rate is on the pending list.
   * - P3
     - high
     - The CPU table assumed a speed-up nobody had measured.
     - Budgets set again from a 10 us run of the driver; the model will run beside the transistors
       in ``tone_400mw``; ``supply_loss`` ends soon after the bridge reaches mid.
     - The README's CPU table. The sign-off is still over its 150 CPU minutes (pending list).
   * - P4
     - medium
     - An RC delay only partly charges on a short pulse, so the majority filter would still shorten
       pulses near its threshold.
     - The delayed copy comes from four full-swing stages.
     - ``mod_logic_filter`` at 5, 9 and 20 ns, every corner, in CI.
   * - P5
     - medium
     - In clipping, ``integ2``'s summing nodes follow ``integ1``'s clamped outputs and fall below the
       amplifier's range.
     - The clamp joins the two summing nodes, which sit at virtual ground while the loop is closed.
     - ``integ2_step`` (integ2_clip_low, integ2_clip_high) at every corner and ``overload`` at tt,
       in CI.

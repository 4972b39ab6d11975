# Crossed corners

The locked corners move devices and passives together. The crossings below pair them the other
way, within the ranges of the specification, and each block's shortest bench was run once at each
of them with `make crossed` (configuration `bench/crossed.toml`). They are not part of CI.

| Corner | Devices | VDD | Temperature | Passives | PVDD |
|---|---|---|---|---|---|
| ss_cold_fastrc | ss | 1.62 V | -40 C | low | 5.5 V |
| ff_hot_low | ff | 1.62 V | 125 C | high | 3.0 V |
| tt_rc_high | tt | 1.8 V | 27 C | high | 5.0 V |
| tt_rc_low | tt | 1.8 V | 27 C | low | 5.0 V |

The figures come from the runs of 2026-12-20 in `build/crossed` (block benches as committed with
this table). The `integ1_step`, `integ2_step`, `carrier_wave` and `tc_replica_search` rows were run
again with `signoff sim` after the bank units were resized (drawn unit 15.22 um, other banks 15.66
um), the `carrier_wave` and `ota_loop` rows on 2026-12-21 after the carrier's servo got its lead
capacitors, and the `pvcm_loop` row on the same day after the PVCM buffer got its lag network.
Budgets are the plan's. A miss is either mended and kept as a row, or listed in `signoff/pending`
under the key `crossed_corners`.

| Block, bench | ss_cold_fastrc | ff_hot_low | tt_rc_high | tt_rc_low | Result |
|---|---|---|---|---|---|
| `ota`, `ota_ac` | 75.6 dB, 64.2 deg, CM 54.1 deg | 55.1 dB, 76.6 deg, CM 71.5 deg | 73.9 dB, 69.8 deg, CM 64.4 deg | 73.5 dB, 61.8 deg, CM 47.7 deg | gain under the 70 dB budget at ff_hot_low, listed |
| `cap_bank`, `cap_bank_ac` | 7.0 to 13.6 pF | 9.0 to 17.5 pF | 9.0 to 17.5 pF | 7.0 to 13.6 pF | met |
| `integ1`, `integ1_step` | tau 0.73 us | tau 1.44 us | tau 1.30 us | tau 0.77 us | met (untrimmed code 6) |
| `integ1` and `integ2`, `integ2_step` (clipped) | integ1 1.17 to 1.36 V, integ2 0.87 to 0.94 V | integ1 0.99 to 1.09 V, integ2 0.96 to 0.99 V | integ1 1.16 to 1.24 V, integ2 0.91 to 0.97 V | integ1 1.19 to 1.24 V, integ2 0.91 to 0.97 V | integ1 12.5 mV over 1.35 V at ss_cold_fastrc, listed |
| `carrier`, `carrier_wave` | 0.798 V (1.451 of PVDD/10) | 0.198 V (0.66) | 0.376 V (0.75) | 0.690 V (1.38) | over the 1.45 of the row at code 6 at ss_cold_fastrc, listed; in the driver the search trims the RC part |
| `carrier` servo, `ota_loop` (worse of codes 0 and 15) | 91.0 deg | 94.0 deg | 95.2 deg | 89.2 deg | met |
| `pvcm_buffer`, `pvcm_loop` (worst of no load and 20 mA either way, PVDD 3.0 and 5.5 V) | 64.1 deg | 66.3 deg | 64.0 deg | 66.2 deg | met |
| `comparator`, `comparator_delay` | 6.6 ns, -0.20 mV | 4.5 ns, 1.17 mV | 6.4 ns, 0.30 mV | 5.6 ns, 0.30 mV | met |
| `mod_logic`, `mod_logic_filter` | 3.5 ns dropped, 9 ns to 9.19 ns, 5 ns dropped | 3.5 ns dropped, 9 ns to 9.05 ns, 5 ns dropped | 3.5 ns dropped, 9 ns to 9.10 ns, 5 ns dropped | 3.5 ns dropped, 5 ns to 5.12 ns | 5 ns dropped at three, listed with the locked corners' miss |
| `level_shifter`, `shifter_chain` | 0.97 ns, no lock | 1.77 ns, no lock | 0.93 ns, no lock | 0.94 ns, no lock | met |
| `gate_driver`, `gate_driver_dead` | dead time 1.82 to 2.20 ns | dead time 4.24 to 5.39 ns, legs 1.15 ns apart | 2.72 to 3.50 ns | 2.00 to 2.46 ns | outside 2 to 5 ns at ss_cold_fastrc and ff_hot_low, listed |
| `bias`, `bias_op` and `bias_startup` | 83.9 deg, 8.8 us | 85.7 deg, 6.2 us | 83.1 deg, 6.5 us | 83.9 deg, 6.3 us | met |
| `tc_replica`, `tc_replica_search` | code 15, 0.94 % | code 0, 3.0 % | code 1, -0.23 % | code 13, 0.30 % | met, at both ends of the bank |
| `tc_comparator`, `tc_comparator_offset` | -0.29 mV | -0.34 mV | -0.34 mV | -0.11 mV | met |

One failure was mended. With low-Vt clamps, the first integrator's clamps conducted in use at ff,
125 C, which took its feedback gain to 10.8 dB. Standard-Vt clamps restored 12.0 dB, and the case
is kept in `doc/failures.md`. `integ1_step` at ff_hot_low then measured normally.

* ketlev driver_gate: gate voltages of every g5v0d10v5 device at 20 kHz and 0.4 W, on a 1 ns step

.include harness.spice
* tone_400mw's lines serve, as it has the same harness (tests/test_gate_stress.py)
.include stress/tone_400mw_save.inc

* the tone of tone_400mw: 0.894 V peak differential in, 0.4 W in 16 ohm
.param tone_input = 0.447
vaudio_p audio_p 0 sin({audio_common} {tone_input} 20k)
vaudio_n audio_n 0 sin({audio_common} {-tone_input} 20k)

* The NAND stacks of the gate drivers have inner nodes held only by junctions and overlap
* capacitance, and on tone_400mw's 5 ns step a charge error below the tolerance moves them by
* volts. A 1 ns step resolves them. The run ends after the tone's first negative peak (37.5 us),
* where the largest voltage falls; the legs are alike, and the positive peak is the other leg's.
.param max_step = 1n
.tran 5n 44u 0 {max_step} uic
.control
run

* largest gate voltage of the bridge's devices, once the supplies have ramped
let gate_window = time ge 1u
.include stress/tone_400mw_check.inc
echo "gate_max_v = $&gate_max"
echo "gate worst: $gate_worst"
.endc
.end

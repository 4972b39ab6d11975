* PVCM buffer quiescent current, accuracy and load current
.include ../../ip/pvcm_buffer.spice

* supply, buffer and a load current source
Vpvdd PVDD 0 {pvdd}
Xbuffer PVCM PVDD 0 pvcm_buffer
Iload PVCM 0 0

.control
set num_threads=1

* quiescent point
op
let iq = -i(Vpvdd)*1e6
let error = (v(PVCM)-{pvdd}/2)*1e3
echo "iq_ua = $&iq"
echo "error_mv = $&error"

* source and sink 20 mA
dc Iload -20m 20m 1m
let shift = (v(PVCM)-{pvdd}/2)*1e3
meas dc sink_mv find shift at=-20m
meas dc source_mv find shift at=20m
echo "sink_20ma_mv = $&sink_mv"
echo "source_20ma_mv = $&source_mv"
.endc
.end

* carrier centre at the ends of the clock duty range
.include carrier_circuit.spice

.control
set num_threads=1
save v(trip) v(trin)

* duty 45 %
echo "carrier_duty: duty 45 %, centred start"
alterparam duty=0.45
reset
tran 1n 40.5u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_45 avg tri from=36.5u to=40.5u
let centre_duty45_mv = mean_45*1000
print centre_duty45_mv

* duty 55 %
echo "carrier_duty: duty 55 %, centred start"
alterparam duty=0.55
reset
tran 1n 40.5u 0 2n
let tri = v(trip) - v(trin)
meas tran mean_55 avg tri from=36.5u to=40.5u
let centre_duty55_mv = mean_55*1000
print centre_duty55_mv
.endc
.end

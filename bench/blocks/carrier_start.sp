* carrier start from a stopped clock
.include carrier_circuit.spice

.control
set num_threads=1
save v(trip) v(trin)

* start from a stopped clock
* CLK is low for the operating point and first rises at 1 us. The settling
* time is the end of the last period whose mean is outside the bound,
* counted from that edge.
echo "carrier_start: duty 50 %, start from a stopped clock"
alterparam duty=0.5
alterparam start_level=0
alterparam clock_start=1u
reset
tran 1n 61u 0 2n
let tri = v(trip) - v(trin)
let period = 0
let outside_20mv = 0
let outside_5mv = 0
repeat 60
  let period_start = 1u + period*1u
  let period_end = period_start + 1u
  meas tran period_mean avg tri from=$&period_start to=$&period_end
  if abs(period_mean) > 0.02
    let outside_20mv = period + 1
  end
  if abs(period_mean) > 0.005
    let outside_5mv = period + 1
  end
  let period = period + 1
end
let settle_stopped_us = outside_20mv
let settle_stopped_5mv_us = outside_5mv
print settle_stopped_us settle_stopped_5mv_us
.endc
.end

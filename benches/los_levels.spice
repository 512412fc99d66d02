* misty-lens loss-of-signal levels: detector transfer and comparator trips, loop held, one mismatch sample
.param vdd=1.8

.include los_bench.spice
.include los_ramps.spice

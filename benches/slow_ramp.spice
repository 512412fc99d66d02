* misty-lens offset loop after a 1 ms supply ramp under steady light
.param vdd=1.8 ramp=1m settle=20u

.include receiver_bench.spice

* The DC value serves .op, while the transient starts from the PWL at 0 V.
Vsupply VDD 0 DC {vdd} PWL(0 0 {ramp} {vdd})
* 8 uA per detector
Vopt OPT 0 DC 99.502488u
Itest INN INP DC 0

.csparam ramp_value={ramp}
.csparam settle_value={settle}

.control
* operating point under light, and the loop state per microampere there
op
let can_op_v = v(xreceiver.canp) - v(xreceiver.cann)
print can_op_v
set can_op = "$&can_op_v"
alter itest dc = 0.5u
op
let can_scale_v_per_ua = (v(xreceiver.canp) - v(xreceiver.cann) - $can_op) / 0.5
print can_scale_v_per_ua
alter itest dc = 0

let ramp_end_us = ramp_value*1e6
print ramp_end_us
let stop_time = ramp_value + settle_value
set stop_time = $&stop_time

* No data and no ripple here, so a 50 ns bound is enough.
save xreceiver.canp xreceiver.cann
tran 50n $stop_time 0 50n
let vcan = v(xreceiver.canp) - v(xreceiver.cann)
set wr_singlescale
set wr_vecnames
wrdata slow_ramp.dat vcan
.endc

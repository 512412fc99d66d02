* misty-lens acquisition after the light steps on with PRBS7 data
.param vdd=1.8 light_on=10n stop=12.2u

* tight truncation error in place of a fixed step bound (powerup bench)
.options trtol=1

.include receiver_bench.spice
.include stimulus/prbs7_1g_repeat.spice
Vsupply VDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Itest INN INP DC 0

.csparam light_on_value={light_on}
.csparam stop_value={stop}

.control
* loop state per microampere at the input, in the dark
op
let can_start = v(xreceiver.canp) - v(xreceiver.cann)
set can_start = "$&can_start"
alter itest dc = 0.5u
op
let can_scale_v_per_ua = (v(xreceiver.canp) - v(xreceiver.cann) - $can_start) / 0.5
print can_scale_v_per_ua
alter itest dc = 0

let light_on_us = light_on_value*1e6
print light_on_us
set stop_time = $&stop_value

* Steps follow the truncation error at trtol=1 with a 200 ps bound, as in the powerup bench. The record is on a
* 10 ps grid.
save outp outn xreceiver.canp xreceiver.cann
tran 10p $stop_time 0 200p
linearize
let vout = v(outp) - v(outn)
let vcan = v(xreceiver.canp) - v(xreceiver.cann)
set wr_singlescale
set wr_vecnames
wrdata acquire.dat vout vcan
.endc

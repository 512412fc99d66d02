* misty-lens power-up with light, PRBS7 data and supply ripple from the start
.param vdd=1.8 ramp=1u light_on=0 stop=10u

* The record ends 9 us after the ramp. The post script wants the eye open over at least the last 4,000 bits, longer
* than the slowest loop time constant under data (3.5 us at ss_cold), and fails the run otherwise.

* Truncation error held seven times tighter than the default, so the step follows the data edges and the 200 ps
* bound only applies between them. On the eye bench this gives the 20 ps bound's width and skew with a third of
* its time points.
.options trtol=1

.include receiver_bench.spice
.include stimulus/prbs7_1g_repeat.spice

* ramp, then 20 mV at 100 MHz on top of it
Vramp RAMP 0 PWL(0 0 {ramp} {vdd})
Vripple VDD RAMP SIN(0 20m 100MEG)

.csparam vdd_value={vdd}
.csparam ramp_value={ramp}
.csparam light_on_value={light_on}
.csparam stop_value={stop}

.control
* timing for the post script
let supply_1v71_us = ramp_value*1.71/vdd_value*1e6
let light_on_us = light_on_value*1e6
print supply_1v71_us light_on_us
set stop_time = $&stop_value

* The step is set by the truncation error at trtol=1 (see .options above) rather than by a fixed bound. A
* fixed 40 ps bound lost the solver on the supply source during the ramp at tt, and 20 ps took 13 minutes of one
* core. The record is written on a 10 ps grid, because the solver's own points near a breakpoint are closer than
* wrdata's digits can tell apart.
save outp outn xreceiver.canp xreceiver.cann
tran 10p $stop_time 0 200p
linearize
let vout = v(outp) - v(outn)
let vcan = v(xreceiver.canp) - v(xreceiver.cann)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vout vcan
.endc

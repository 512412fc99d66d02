* misty-lens power-up with light, PRBS7 data and supply ripple from the start
.param vdd=1.8 ramp=1u light_on=0 stop=13u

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

* A 40 ps bound, twice the eye bench's, halves the run with the TIA extracted. At tt the acquire bench gave
* the same figures within 0.02 us and 0.0003 UI as with 20 ps. The record is written on a 10 ps grid, because the
* solver's own points near a breakpoint are closer than wrdata's digits can tell apart.
save outp outn xreceiver.canp xreceiver.cann
tran 10p $stop_time 0 40p
linearize
let vout = v(outp) - v(outn)
let vcan = v(xreceiver.canp) - v(xreceiver.cann)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vout vcan
.endc

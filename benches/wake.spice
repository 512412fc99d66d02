* misty-lens wake-up from power-down with light, PRBS7 data and supply ripple on
.param vdd=1.8 light_on=0 release=100n stop=10.1u

* The record ends 10 us after PD falls. The post script wants the eye open over at least the last 4,000 bits, as in
* the powerup bench.

* tight truncation error in place of a fixed step bound (powerup bench)
.options trtol=1

.include receiver_cells.spice
.include stimulus/prbs7_1g_repeat.spice

Vsupply VDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Xdetectors OPT VDD 0 INP INN detectors
Xreceiver VDD 0 INP INN OUTP OUTN PD SQUELCH LOS receiver
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

* powered down from the start, PD falling with a 100 ps edge
* squelch off, as in every bench of a specification row
Vsquelch SQUELCH 0 DC 0
Vpd PD 0 DC {vdd} PWL(0 {vdd} {release} {vdd} {release + 100p} 0)

.csparam light_on_value={light_on}
.csparam release_value={release}
.csparam stop_value={stop}

.control
let light_on_us = light_on_value*1e6
let release_us = release_value*1e6
print light_on_us release_us
set stop_time = $&stop_value

* steps and record grid as in the powerup bench
save outp outn xreceiver.canp xreceiver.cann
tran 10p $stop_time 0 200p
linearize
let vout = v(outp) - v(outn)
let vcan = v(xreceiver.canp) - v(xreceiver.cann)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout vcan
.endc

* misty-lens model: acquisition after the light steps on with PRBS7 data
.param light_on=10n stop=12.2u

.include model_bench.spice
.include prbs7_light.spice
Vsupply VDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Itest INN INP DC 0

.csparam light_on_value={light_on}
.csparam stop_value={stop}

* record on a 50 ps grid, interpolated while simulating
.options interp

.control
pre_osdi receiver.osdi
set num_threads=1

* loop state per microampere at the input, in the dark
op
let loop_start = v(nreceiver#loop)
set loop_start = "$&loop_start"
alter itest dc = 0.5u
op
let loop_scale_v_per_ua = (v(nreceiver#loop) - $loop_start) / 0.5
print loop_scale_v_per_ua
alter itest dc = 0

let light_on_us = light_on_value * 1e6
print light_on_us
set stop_time = $&stop_value

* The 50 ps bound gave the same figures as 10 ps within 0.001 us and 0.0001 UI.
save outp outn nreceiver#loop
tran 50p $stop_time 0 50p
let vout = v(outp) - v(outn)
let loop = v(nreceiver#loop)
set wr_singlescale
set wr_vecnames
wrdata acquire.dat vout loop
.endc

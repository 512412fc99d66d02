* misty-lens model: the bits of the transistor eye-long run, PRBS15 across the period's wrap, with supply ripple

.include model_bench.spice
.include ../benches/stimulus/prbs15_long_1g.spice
Vsupply VDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Itest INN INP DC 0

.options interp

.control
pre_osdi receiver.osdi
set num_threads=1

* loop state per microampere at the input, at the average light
op
let loop_start = v(nreceiver#loop)
set loop_start = "$&loop_start"
alter itest dc = 0.5u
op
let loop_scale_v_per_ua = (v(nreceiver#loop) - $loop_start) / 0.5
print loop_scale_v_per_ua
alter itest dc = 0

save outp outn nreceiver#loop
tran 50p 6005n 0 50p
let vout = v(outp) - v(outn)
let loop = v(nreceiver#loop)
set wr_singlescale
set wr_vecnames
wrdata eye_long.dat vout loop
.endc

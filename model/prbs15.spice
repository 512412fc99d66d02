* misty-lens model: 1 Gb/s PRBS15 over a whole period after settling, with supply ripple

.include model_bench.spice
.include prbs15_light.spice
Vsupply VDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Itest INN INP DC 0

* The light file sets record_start and record_stop, which bound the judged bits.
.csparam record_start_value={record_start}
.csparam record_stop_value={record_stop}

* Only the judged window is kept, interpolated onto the 50 ps record grid while simulating.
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

* Every PWL corner is a breakpoint, so the 50 ps bound gave the same eye as 10 ps. Most of the run is ngspice's
* linear search of the 32,768 corners. An XSPICE filesource is faster, but it sets no breakpoints and needed 10 ps.
set record_start = $&record_start_value
set record_stop = $&record_stop_value
save outp outn nreceiver#loop
tran 50p $record_stop $record_start 50p
let vout = v(outp) - v(outn)
let loop = v(nreceiver#loop)
set wr_singlescale
set wr_vecnames
wrdata prbs15.dat vout loop
.endc

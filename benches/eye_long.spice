* misty-lens long eye at 1 Gb/s, PRBS15 across the period's wrap, with supply ripple
.param vdd=1.8

.include receiver_bench.spice
.include stimulus/prbs15_long_1g.spice
Vsupply VDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Itest INN INP DC 0

.control
* loop state per microampere at the input, from two operating points
op
let can_start = v(xreceiver.canp) - v(xreceiver.cann)
set can_start = "$&can_start"
alter itest dc = 0.5u
op
let can_scale_v_per_ua = (v(xreceiver.canp) - v(xreceiver.cann) - $can_start) / 0.5
print can_scale_v_per_ua
alter itest dc = 0

* 10 ps record grid, because wrdata's digits can't tell apart the solver's steps near a breakpoint
save outp outn xreceiver.canp xreceiver.cann vsupply#branch
tran 10p 6005n 0 20p
linearize
let vout = v(outp) - v(outn)
let vcan = v(xreceiver.canp) - v(xreceiver.cann)
let isupply = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata eye.dat vout vcan isupply
.endc

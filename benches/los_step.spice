* misty-lens loss-of-signal steps: LOS against the light and data, whole receiver, supply ripple and squelch on
.param vdd=1.8 light_on=0

* tight truncation error (powerup bench) under a 500 ps bound: LOS moves on hundreds of nanoseconds, and most of the
* record has no data
.options trtol=1

.include receiver_cells.spice
* PRBS7 light of 6 uA to 10 uA on OPT, repeated; DATA gates it onto the average below
.include stimulus/prbs7_1g_repeat.spice

Vsupply VDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Xdetectors LIGHT VDD 0 INP INN detectors
Xreceiver VDD 0 INP INN OUTP OUTN PD SQUELCH LOS receiver
Vpd PD 0 DC 0
Vsquelch SQUELCH 0 DC {vdd}
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f
Clos LOS 0 100f

* Light: AVERAGE (W) plus DATA (0 or 1) times the PRBS's swing about its 8 uA middle, 1 ns edges.
* 0 to 1.5 us: 8 uA with 4 uA peak-to-peak data from 50 ns (de-assert, loop settled at the operating point)
* 1.5 us: the fiber pulled, light and data to nothing (assert while the loop slews back)
* 6.5 us: 8 uA without data (the flag stays high while the loop slews and after)
* 11.5 us: data back under the steady light (de-assert, loop settled)
* 13 us: data stops, the average kept (assert); the record ends at 14.5 us
* misty_lens.loss_of_signal reads the phases by these times.
Vaverage AVERAGE 0 PWL(0 99.5u 1.5u 99.5u 1.501u 0 6.5u 0 6.501u 99.5u)
Vdata DATA 0 PWL(0 0 50n 0 51n 1 1.5u 1 1.501u 0 11.5u 0 11.501u 1 13u 1 13.001u 0)
Blight LIGHT 0 V = v(average) + v(data) * (v(opt) - 99.5u)

.control
set num_threads=1
save los outp outn
tran 1n 14.5u 0 500p
linearize
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata los_step.dat v(los) vout
.endc

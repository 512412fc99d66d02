* loss-of-signal ramps: the detector's transfer and the amplitude comparator's trip levels, one sample

* Under the simulator's compatibility mode (ngbehavior=hsa) every .dc point falls back to gmin stepping, and the
* comparator then lands on either side of its hysteresis, so slow transient ramps stand in for the sweeps and keep
* its state.
* 0.1 us to 0.85 us: RAMP 0 to +1.5 uA; 0.95 us to 1.7 us: 0 to -1.5 uA (the transfer, read on the rectifier's
* node RECT, which the 150 ns average only delays). 1.8 us to 2.8 us: DETI up from 40 mV under the dark reading to
* 30 mV over the de-assert level, about 0.1 mV/ns; 2.8 us to 3.8 us: back down. The comparator's output AOK is
* read, because LOS falls only after AOK has held high for 0.6 us to 0.9 us. misty_lens.loss_of_signal reads the phases
* by these times.

.control
set num_threads=1
* closed loop, dark of data, DETI low (the flag high), then the loop held there
op
let rect_dark = v(xcore.xlos.rect)
let reff_high = v(xcore.xlos.reff)
let deti_low = rect_dark - 40m
let deti_high = reff_high + 30m
print rect_dark reff_high
let cp = v(canp)
let cn = v(cann)
alter vholdp dc = cp
alter vholdn dc = cn
alter rclosep = 1e12
alter rclosen = 1e12
alter ropenp = 1
alter ropenn = 1
set low = "$&deti_low"
set high = "$&deti_high"
alter vramp pwl = [ 0 0 0.1u 0 0.85u 1.5 0.95u 0 1.7u -1.5 1.8u 0 ]
alter vdeti pwl = [ 0 $low 1.8u $low 2.8u $high 3.8u $low ]
save ramp xcore.xlos.rect deti xcore.xlos.aok
tran 10n 3.8u 0 10n
set wr_singlescale
set wr_vecnames
wrdata los_ramps.dat v(ramp) v(xcore.xlos.rect) v(deti) v(xcore.xlos.aok)
destroy all
.endc

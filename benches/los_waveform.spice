* misty-lens loss-of-signal waveforms: the detector's average under PRBS7 with supply ripple, loop held, against
* its DC transfer, at one corner
.param vdd=1.8

.include los_bench.spice
.include los_ramps.spice

.control
set num_threads=1
* The ramps left the loop held at its closed-loop state; the test current goes back to zero and the ripple comes on.
alter vramp pwl = [ 0 0 1u 0 ]
alter eripple gain = 20m
* Dark, 0.5 uA and 2 uA peak-to-peak, each 300 ns with the eye bench's steps; the rectifier's node is averaged
* over the last whole pattern, 170 ns to 297 ns.
save xcore.xlos.rect
tran 5p 300n 0 20p
meas tran reading avg v(xcore.xlos.rect) from=170n to=297n
echo "dark $&reading" > los_waveform.txt
destroy all
alter eopt gain = 3.109e-6
save xcore.xlos.rect
tran 5p 300n 0 20p
meas tran reading avg v(xcore.xlos.rect) from=170n to=297n
echo "0.5 $&reading" >> los_waveform.txt
destroy all
alter eopt gain = 12.438e-6
save xcore.xlos.rect
tran 5p 300n 0 20p
meas tran reading avg v(xcore.xlos.rect) from=170n to=297n
echo "2 $&reading" >> los_waveform.txt
.endc

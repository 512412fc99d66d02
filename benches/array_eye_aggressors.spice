* misty-lens array eye at 1 Gb/s PRBS7 with the aggressors late or one of them powered down
.param vdd=1.8 reference_receiver=0

* The penalty is read in the plain runs of the array_eye deck alone, so these runs leave out its reference
* receiver, a fifth of the circuit.
.include array_eye_bench.spice

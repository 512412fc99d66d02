* misty-lens array eye at 1 Gb/s PRBS7, every channel running, with a single receiver alongside for reference
.param vdd=1.8 reference_receiver=1

.include ../circuits/receiver.spice
.include ../circuits/bias.spice

* reference receiver
* The eye bench's receiver on the victim's light, fed straight from its own source with the same ripple, so the
* penalty compares the two at the same corner in the same run.
Vreference REFVDD 0 DC {vdd} SIN({vdd} 20m 100MEG)
Xreference_detectors OPT1 REFVDD 0 REFINP REFINN detectors
Xreference REFVDD 0 REFINP REFINN REFOUTP REFOUTN REFPD REFSQUELCH REFLOS receiver
Vreference_pd REFPD 0 DC 0
Vreference_squelch REFSQUELCH 0 DC 0
Itest_reference REFINN REFINP DC 0
Creferencep REFOUTP 0 100f
Creferencen REFOUTN 0 100f

.include array_eye_bench.spice

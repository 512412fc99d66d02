* receiver array behind its package, with four detector pairs and output loads

.include ../circuits/receiver_array.spice
.include ../circuits/channel.spice
.include ../circuits/shared_bias.spice
.include ../circuits/tia.spice
.include ../circuits/limiting_amp.spice
.include ../circuits/la_stage.spice
.include ../circuits/cml_driver.spice
.include ../circuits/offset_integrator.spice
.include ../circuits/los_detector.spice
.include detector.spice

* package
* A bond wire and its pad on each rail. The deck's Vsupply drives SUPPLY against the bench's ground.
Lvdd SUPPLY PADVDD 1n
Rvdd PADVDD VDD 0.2
Lvss VSS PADVSS 1n
Rvss PADVSS 0 0.2

* detectors on each tile's own rails
Xdetectors0 OPT0 DVDD0 DVSS0 IN0P IN0N detectors
Xdetectors1 OPT1 DVDD1 DVSS1 IN1P IN1N detectors
Xdetectors2 OPT2 DVDD2 DVSS2 IN2P IN2N detectors
Xdetectors3 OPT3 DVDD3 DVSS3 IN3P IN3N detectors

Xarray VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N
+ DVDD0 DVSS0 DVDD1 DVSS1 DVDD2 DVSS2 DVDD3 DVSS3 PD0 PD1 PD2 PD3 SQUELCH LOS0 LOS1 LOS2 LOS3 receiver_array
* squelch off, as in every bench of a specification row
Vsquelch SQUELCH 0 DC 0

* every channel up
Vpd0 PD0 0 DC 0
Vpd1 PD1 0 DC 0
Vpd2 PD2 0 DC 0
Vpd3 PD3 0 DC 0

* 100 fF per output
Cload0p OUT0P 0 100f
Cload0n OUT0N 0 100f
Cload1p OUT1P 0 100f
Cload1n OUT1N 0 100f
Cload2p OUT2P 0 100f
Cload2n OUT2N 0 100f
Cload3p OUT3P 0 100f
Cload3n OUT3N 0 100f

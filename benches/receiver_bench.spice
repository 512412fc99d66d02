* receiver with its detectors and output loads

.include ../circuits/receiver.spice
.include ../circuits/tia.spice
.include ../circuits/limiting_amp.spice
.include ../circuits/la_stage.spice
.include ../circuits/cml_driver.spice
.include ../circuits/offset_integrator.spice
.include ../circuits/bias.spice
.include detector.spice

Xdetectors OPT VDD 0 INP INN detectors
Xreceiver VDD 0 INP INN OUTP OUTN PD receiver
* powered up
Vpd PD 0 DC 0
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

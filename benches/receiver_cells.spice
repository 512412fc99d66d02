* receiver cells and the detector model

.include ../circuits/receiver.spice
.include ../circuits/tia.spice
.include ../circuits/limiting_amp.spice
.include ../circuits/la_stage.spice
.include ../circuits/cml_driver.spice
.include ../circuits/offset_integrator.spice
.include ../circuits/bias.spice
.include ../circuits/los_detector.spice
.include detector.spice

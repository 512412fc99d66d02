* three-stage limiting amplifier

* LA2P and LA2N are ports for the loss-of-signal detector.
.subckt limiting_amp VDD VSS INP INN OUTP OUTN LA2P LA2N NBIAS
Xla1 VDD VSS INP INN LA1P LA1N NBIAS la_stage
Xla2 VDD VSS LA1P LA1N LA2P LA2N NBIAS la_stage
Xla3 VDD VSS LA2P LA2N OUTP OUTN NBIAS la_stage

* wire loads between stages
Cla1p LA1P VSS 2f
Cla1n LA1N VSS 2f
Cla2p LA2P VSS 2f
Cla2n LA2N VSS 2f
.ends limiting_amp

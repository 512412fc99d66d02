* misty-lens receiver top level

* Every loop-break pair is a port here, so the stability bench can open the loops of the real top level.
* DETO to DETI (the detector's average into its comparator) and AVGOP, AVGON to AVGIP, AVGIN (la3's average into
* the loop-settled window) are break pins of the loss-of-signal flag.
.subckt receiver_core VDD VSS INP INN OUTP OUTN TIAP TIAN FBP FBN TCMO TCMI INTP INTN CANP CANN ICMO ICMI PD
+ DETO DETI AVGOP AVGON AVGIP AVGIN SQUELCH LOS
Xtia VDD VSS INP INN TIAP TIAN FBP FBN TCMO TCMI CANP CANN NBIAS PD tia
Xlimiter VDD VSS TIAP TIAN SENSP SENSN LA2P LA2N NBIAS limiting_amp
Xdriver VDD VSS SENSP SENSN OUTP OUTN SQ NBIAS cml_driver
Xlos VDD VSS LA2P LA2N SENSP SENSN DETO DETI AVGOP AVGON AVGIP AVGIN SQUELCH LOS SQ NBIAS PD los_detector
Xintegrator VDD VSS SENSP SENSN INTP INTN ICMO ICMI NBIAS PD offset_integrator
Xbias VDD VSS NBIAS PD bias

* wire loads, 0.15 fF/um over the floorplan
* The TIA sits at the detector edge and its extraction holds the input wiring, so INP and INN get no estimate here.
Ctiap TIAP VSS 3f
Ctian TIAN VSS 3f
Csensp SENSP VSS 15f
Csensn SENSN VSS 15f
Coutp OUTP VSS 5f
Coutn OUTN VSS 5f
Ccanp CANP VSS 30f
Ccann CANN VSS 30f
Cnbias NBIAS VSS 45f
* the detector sits beside la2, about 15 um away
Cla2p LA2P VSS 2f
Cla2n LA2N VSS 2f
Csq SQ VSS 5f
.ends receiver_core

.subckt receiver VDD VSS INP INN OUTP OUTN PD SQUELCH LOS
Xcore VDD VSS INP INN OUTP OUTN TIAP TIAN TIAP TIAN CM CM CANP CANN CANP CANN ICM ICM PD
+ DET DET AVGP AVGN AVGP AVGN SQUELCH LOS receiver_core
.ends receiver

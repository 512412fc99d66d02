* misty-lens array channel: the receiver's chain on a bias current from the shared core

* branch termination
* The branch current from shared_bias becomes this channel's NBIAS against this channel's own VSS, so no bias
* voltage crosses the array.
.subckt channel_bias VSS NBIAS
* four 4 um tail units, 100 uA, as in the single receiver's bias
XM1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 4 pF bypass against VDD ripple
XC1 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45
.ends channel_bias

.subckt channel VDD VSS INP INN OUTP OUTN IBIAS
Xtia VDD VSS INP INN TIAP TIAN TIAP TIAN TCM TCM CANP CANN IBIAS tia
Xlimiter VDD VSS TIAP TIAN SENSP SENSN IBIAS limiting_amp
Xdriver VDD VSS SENSP SENSN OUTP OUTN IBIAS cml_driver
Xintegrator VDD VSS SENSP SENSN CANP CANN ICM ICM IBIAS offset_integrator
Xbias VSS IBIAS channel_bias

* wire loads, 0.15 fF/um over the receiver's floorplan
* The TIA sits at the detector edge and its extraction holds the input wiring, so INP and INN get no estimate here.
Ctiap TIAP VSS 3f
Ctian TIAN VSS 3f
Csensp SENSP VSS 15f
Csensn SENSN VSS 15f
Coutp OUTP VSS 5f
Coutn OUTN VSS 5f
Ccanp CANP VSS 30f
Ccann CANN VSS 30f
Cnbias IBIAS VSS 45f
.ends channel

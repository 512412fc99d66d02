* misty-lens array channel: the receiver's chain on a bias current from the shared core

* branch termination
* The branch current from shared_bias becomes this channel's NBIAS against this channel's own VSS, so no bias
* voltage crosses the array.
.subckt channel_bias VDD VSS IBIAS NBIAS PD
* four 4 um tail units, 100 uA, as in the single receiver's bias
XM1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 4 pF bypass against VDD ripple
XC1 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45

* power-down steering
* A downed channel sends its branch into a copy of XM1, so the branch PMOS keeps its drain voltage and stays
* saturated. Cutting the branch instead would pull about 1 pC from the shared core's gate and step the live
* channels' current.
* lvt and wide, because the source sits a diode voltage above the body: 62 mV across a W = 16 um nfet_01v8 at ss_hot
XM2 IBIAS PDB NBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM3 IBIAS PD DUMMY VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* the NBIAS diode's size, so the branch's drain stays where it was
XM4 DUMMY DUMMY VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* NBIAS clamp and PD inverter, minimum sizes: leakage and gates only
XM5 NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends channel_bias

.subckt channel VDD VSS INP INN OUTP OUTN IBIAS PD SQUELCH LOS
Xtia VDD VSS INP INN TIAP TIAN TIAP TIAN TCM TCM CANP CANN NBIAS PD tia
Xlimiter VDD VSS TIAP TIAN SENSP SENSN LA2P LA2N NBIAS limiting_amp
Xdriver VDD VSS SENSP SENSN OUTP OUTN SQ NBIAS cml_driver
Xlos VDD VSS LA2P LA2N SENSP SENSN DET DET AVGP AVGN AVGP AVGN SQUELCH LOS SQ NBIAS PD los_detector
Xintegrator VDD VSS SENSP SENSN CANP CANN ICM ICM NBIAS PD offset_integrator
Xbias VDD VSS IBIAS NBIAS PD channel_bias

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
Cnbias NBIAS VSS 45f
* the detector sits beside la2, about 15 um away
Cla2p LA2P VSS 2f
Cla2n LA2N VSS 2f
Csq SQ VSS 5f
.ends channel

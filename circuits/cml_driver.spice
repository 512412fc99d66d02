* CML output driver

.subckt cml_driver VDD VSS INP INN OUTP OUTN SQ NBIAS

* loads
* 200 ohm, 0.3 V swing per side at 1.5 mA
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po W=5.73 L=2.24
XR2 VDD OUTP VSS sky130_fd_pr__res_high_po W=5.73 L=2.24

* input pair
* gm near 8 mS, a low VGS for the tail at ss and 100 C with low poly, still a light load on la3
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74

* tail
* 1.5 mA, 60 units of 4 um; its gate follows NBIAS through XM6 and drops to VSS in squelch
XM3 TAIL TAILG VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=1 nf=60 ad=69.6 as=69.6 pd=514.8 ps=514.8

* squelch
* With SQ high the pair's tail is off and a copy of it pulls OUTP down through XM4, so OUTP sits a full swing below
* OUTN whatever la3 drives (a switch that only shares the tail loses to la3 while the loop slews).
* minimum switches on the tail's gate: no DC current, and 2 pF behind 2 kohm is a few ns
XM6 TAILG SQB NBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 TAILG SQ VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter for SQB, minimum size
XM8 SQB SQ VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 SQB SQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* squelch current: the tail's size on NBIAS; with XM4 open its drain rests at VSS and it carries nothing
XM10 SQT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=1 nf=60 ad=69.6 as=69.6 pd=514.8 ps=514.8
* switch, about 40 mV at 1.5 mA; the dummy on OUTN, gate on VSS, keeps the two outputs' capacitance equal
XM4 OUTP SQ SQT VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5 OUTN VSS SQT VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cml_driver

* CML output driver

.subckt cml_driver VDD VSS INP INN OUTP OUTN NBIAS

* loads
* 200 ohm, 0.3 V swing per side at 1.5 mA
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po W=5.73 L=2.24
XR2 VDD OUTP VSS sky130_fd_pr__res_high_po W=5.73 L=2.24

* input pair
* gm near 8 mS, a low VGS for the tail at ss and 100 C with low poly, still a light load on la3
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74

* tail
* 1.5 mA, 60 units of 4 um
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=1 nf=60 ad=69.6 as=69.6 pd=514.8 ps=514.8

.ends cml_driver

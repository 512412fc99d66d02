* misty-lens offset integrator

.subckt offset_integrator VDD VSS SENSP SENSN CANP CANN CMO CMI NBIAS PD

* input arms
* 1.4 Mohm against 5 pF, offset loop crossover 0.71 to 0.89 MHz over corners
XR1 SENSP SUMP VSS sky130_fd_pr__res_high_po W=0.35 L=1400
XR2 SENSN SUMN VSS sky130_fd_pr__res_high_po W=0.35 L=1400

* integrating capacitors
* Each summing node returns from the opposite output, so a positive SENSP - SENSN raises CANP against CANN and
* the TIA's cancellation pair draws more from INP. Bottom plates are on the outputs, away from the summing nodes.
XC1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XC2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* first stage
* 12.5 uA per side at tt, long L for a low offset
XM1 GATEP SUMP TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 GATEN SUMN TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 25 uA
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the second stage's size and current, so GATEP and GATEN sit one of its VSG below VDD
XM4 GATEP LOADGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XM5 GATEN LOADGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64

* first-stage common mode
* The loads take their gates from the midpoint of their own drains, so the first stage's common mode is a low
* impedance. Do not move the common-mode loop onto these gates. The outputs' common mode reaches the summing nodes
* through XC1 and XC2, moves the tail, and with high-impedance drains came back in phase through the second stage.
* 300 kohm keeps the first stage's gain near 35.
XR3 GATEP LOADGATE VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR4 GATEN LOADGATE VSS sky130_fd_pr__res_high_po W=0.35 L=300
* 0.46 pF each, hold the midpoint on the drains above the pole of XR3, XR4 and the load gates, below 1 MHz
XC3 GATEP LOADGATE sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XC4 GATEN LOADGATE sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* second stage
* lvt, wide and at a low current density, 0.16 V over VDSAT on the high output at ss_hot with 8 uA steered
XM11 OUTP GATEP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XM12 OUTN GATEN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=2 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
* 12.5 uA, copies of XM16
XM13 OUTP CMI VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM14 OUTN CMI VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation
* 1.8 pF with 11 kohm, which puts the zero near the output pole. 74 deg or more in the OTA's own loop.
XR5 GATEP ZEROP VSS sky130_fd_pr__res_high_po W=0.35 L=10
XR6 GATEN ZERON VSS sky130_fd_pr__res_high_po W=0.35 L=10
XC5 ZEROP OUTP sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC6 ZERON OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* output filter
* 14 kohm and 1 pF, a pole near 11 MHz outside the OTA's own loop. The Miller capacitors tie the outputs' common
* mode to VDD above the OTA's crossover (0.8 V/V at 100 MHz). Without the filter that ripple on the pair's gates
* doubled the loop state's drift across the 1.25 Gb/s eye window at ff_cold, to 0.022 uA against the eye check's
* 0.02 uA. The pole also cuts what the arms feed through above the OTA's crossover, for 14 dB or more of gain margin
* in the offset loop.
XR7 OUTP CANP VSS sky130_fd_pr__res_high_po W=0.69 L=29
XR8 OUTN CANN VSS sky130_fd_pr__res_high_po W=0.69 L=29
XC7 CANP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC8 CANN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* output sense
* 107 kohm each and wide for matching. With 8 uA steered a sense mismatch turns the output difference into common
* mode, which the unbalanced cancellation pair turns back into a differential current, a second loop through the
* limiter. At W = 0.35 its gain reached 0.8 on one of 20 samples at ss_hot.
XR9 OUTP SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=463
XR10 OUTN SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=463
* 20 fF each, carry the sense node past the pole of XR9, XR10 and the error pair's gate
XC9 OUTP SENSE sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC10 OUTN SENSE sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* reference
* 0.73 of VDD from four units (5.5 uA), the top one 88 kohm, so the cancellation pair's tail keeps 0.108 V over
* VDSAT at ss_hot. At 3/4 of VDD the lit offset loop at 1.71 V, 100 C and low poly failed the stability bench's
* sign check once the bias held its current at 1.71 V, its return ratio turning over below 10 Hz. A lower output
* common mode moves it clear.
XR11 STRING REF VSS sky130_fd_pr__res_high_po W=0.35 L=88
XR12 REF TAP1 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR13 TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR14 TAP2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=80
XC11 REF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* power-down switch
* Opens the string in power-down. Under 1 kohm at ss_hot, because a drop here lowers CANP and CANN and the
* cancellation tail keeps only 0.108 V over VDSAT there.
XM17 STRING PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* error amplifier
* small, for a loop gain near 45 with the output nodes as its dominant pole
XM6 DSENSE SENSE CTAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 DREF REF CTAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 25 uA
XM8 CTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diodes, 12.5 uA each with the pair balanced
XM9 DSENSE DSENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM10 DREF DREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* copies the sense side into CMO, so a high output common mode raises the sinks' gates. L = 2 here and L = 4 in
* the sinks hold the common-mode error within 9 mV although the copies' VDS differ by 0.4 V.
XM15 CMO DSENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM16 CMO CMO VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends offset_integrator

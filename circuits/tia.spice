* misty-lens shunt-feedback TIA with its offset-cancellation pair

.subckt tia_amplifier VDD VSS INP INN OUTP OUTN CMI NBIAS

* input pair
* lvt, about 0.8 V of VGS at ss_cold, so the tail keeps its 0.1 V over VDSAT
XM1 DRAINN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XM2 DRAINP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48

* cascodes
* The gates sit on VDD, which needs no bias. Without them the input pair's gate-drain capacitance would sit across RF,
* multiplied by the loop gain.
* lvt and 18 um, which splits the room between pair and cascode at fast and hot with 1.71 V
XM3 OUTN VDD DRAINN VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16
XM4 OUTP VDD DRAINP VSS sky130_fd_pr__nfet_01v8_lvt W=18 L=0.15 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16

* tail
* 2.2 mA at tt, 88 units of 4 um
XM5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=352 L=1 nf=44 ad=102.08 as=102.08 pd=729.52 ps=729.52

* loads
* lvt and wide for a low VSG and VDSAT, 0.13 V over VDSAT at ff with 1.71 V and 100 C
XM6 OUTN CMI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=0.35 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92
XM7 OUTP CMI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=192 L=0.35 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92
.ends tia_amplifier

.subckt tia_feedback VSS INP INN FBP FBN

* feedback resistors
* 7.35 kohm, 82 dBOhm differential with A near 8, narrow for low shunt capacitance
XR1 FBN INP VSS sky130_fd_pr__res_high_po W=0.69 L=14.5
XR2 FBP INN VSS sky130_fd_pr__res_high_po W=0.69 L=14.5
.ends tia_feedback

.subckt tia_common_mode VDD VSS OUTP OUTN CMO NBIAS PD

* output sense
* 1.7 kohm each, also the differential load that sets A
XR1 OUTP SENSE VSS sky130_fd_pr__res_high_po W=0.69 L=2.5
XR2 OUTN SENSE VSS sky130_fd_pr__res_high_po W=0.69 L=2.5

* reference
* 0.7 of VDD (1.2 V at 1.71 V), from three 45 kohm units over seven. The inputs sit at the same level, because the
* input sources carry the cancellation pair's common-mode current and RF carries no DC.
XR3 STRING TAP1 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR4 TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR5 TAP2 REF VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR6 REF TAP3 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR7 TAP3 TAP4 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR8 TAP4 TAP5 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR9 TAP5 TAP6 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR10 TAP6 TAP7 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR11 TAP7 TAP8 VSS sky130_fd_pr__res_high_po W=0.35 L=48
XR12 TAP8 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=48
* power-down switch
* opens the string's 4 uA in power-down, about 2 mV across it when on
XM6 STRING PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 200 fF, filters VDD ripple above 8 MHz
XC1 REF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* error pair
* small, for a loop gain near 7 and 85 deg or more of margin
XM1 DSENSE SENSE TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 CMO REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 uA
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* mirror diodes
* 1/53 of a load, which balances the pair at 1.12 mA per load because the loads run at a lower VSD
XM4 DSENSE DSENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XM5 CMO CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
.ends tia_common_mode

.subckt tia_cancellation VDD VSS INP INN CANP CANN NBIAS SOURCEP SOURCEN TAIL

* pair
* 22 uA per side at tt, lvt for headroom under the 1.2 V inputs, long L against flicker noise
XM1 INP CANP SOURCEP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2 INN CANN SOURCEN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* degeneration
* 8.3 kohm, sets the offset loop's corner near 0.7 MHz and keeps the pair's noise under that of RF
XR1 SOURCEP TAIL VSS sky130_fd_pr__res_high_po W=1.41 L=34
XR2 SOURCEN TAIL VSS sky130_fd_pr__res_high_po W=1.41 L=34

* tail
* 45 uA at tt, 31 uA at ss_cold
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=7.2 L=1 nf=2 ad=2.088 as=2.088 pd=15.56 ps=15.56

* input sources
* Each returns half the tail into its input, so RF carries no DC and the inputs sit at the output level.
* 0.12 V across each degeneration resistor keeps their noise near that of RF.
XM4 INP PGATE PSOURCEP VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XM5 INN PGATE PSOURCEN VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XR3 VDD PSOURCEP VSS sky130_fd_pr__res_high_po W=0.69 L=11
XR4 VDD PSOURCEN VSS sky130_fd_pr__res_high_po W=0.69 L=11

* source reference
* half the cancellation tail, 22 uA at tt
XM6 PGATE PGATE PSOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XR5 VDD PSOURCE VSS sky130_fd_pr__res_high_po W=0.69 L=11
XM7 PGATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3.6 L=1 nf=1 ad=1.044 as=1.044 pd=8.18 ps=8.18
* holds VSG against VDD ripple
XC1 PGATE VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends tia_cancellation

.subckt tia VDD VSS INP INN OUTP OUTN FBP FBN CMO CMI CANP CANN NBIAS PD
Xamplifier VDD VSS INP INN OUTP OUTN CMI NBIAS tia_amplifier
Xfeedback VSS INP INN FBP FBN tia_feedback
Xcommon_mode VDD VSS OUTP OUTN CMO NBIAS PD tia_common_mode
Xcancellation VDD VSS INP INN CANP CANN NBIAS SOURCEP SOURCEN CANTAIL tia_cancellation
.ends tia

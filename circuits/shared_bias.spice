* misty-lens shared constant-gm bias, four current branches of 100 uA (tt) for the array's channels
.subckt shared_bias VDD VSS IBIAS0 IBIAS1 IBIAS2 IBIAS3 PD0 PD1 PD2 PD3

* beta multiplier core
* The core, its cascode, level shift and start-up are those of the single receiver's bias, so the branches follow
* the same constant-gm current over corners.
* unit device, long L for matching
XM1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* K = 4 against XM1
XM2 casc ngate degen VSS sky130_fd_pr__nfet_01v8 W=128 L=8 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
* sets Iu, about 0.1 V across it
XR1 degen VSS VSS sky130_fd_pr__res_high_po W=1.41 L=15.5

* cascode over XM2
* wide for a low VGS
XM3 pgate shift casc VSS sky130_fd_pr__nfet_01v8 W=128 L=1 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
* level shift, leaves XM2 0.19 V above VDSAT at ss_cold and XM4 0.12 V at fs, 1.71 V, 100 C, low poly
XR2 shift ngate VSS sky130_fd_pr__res_high_po W=1.41 L=60

* PMOS mirror
* low-Vt for headroom, short L for a fast start, wide for 0.1 V over VDSAT at 41 uA (ss, 100 C, low poly)
XM4 shift pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=4 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
* diode, VSG 0.72 V at tt
XM5 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=4 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28

* output branches
* Each is 61/64 of 4x XM5, 95 uA at tt, and a separate instance, so the four draw their own mismatch. The current
* runs to the channel, which turns it into its own NBIAS against its own VSS. At the receiver's full 4x the
* cancellation pair's input sources kept only 0.096 V over VDSAT at ss_hot on one of 20 mismatch samples, because
* the far tile sits 16 mV below the source behind the package and rails; 5 % less current gives 0.113 V.
XM6 IBIAS0 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=488 L=4 nf=61 ad=141.52 as=141.52 pd=1011.84 ps=1011.84
XM7 IBIAS1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=488 L=4 nf=61 ad=141.52 as=141.52 pd=1011.84 ps=1011.84
XM11 IBIAS2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=488 L=4 nf=61 ad=141.52 as=141.52 pd=1011.84 ps=1011.84
XM12 IBIAS3 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=488 L=4 nf=61 ad=141.52 as=141.52 pd=1011.84 ps=1011.84

* start-up
* weak pull-up, 0.8 uA to 1.5 uA; at L = 20 the model fails its own parameter check (Pclm < 0)
XM8 kick PDALL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outruns the pull-up 4x or more once the core runs
XM9 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source on ngate, so its VGS goes negative once the core runs
XM10 pgate kick ngate VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* enable
* minimum sizes, as the bias's own power-down logic: the gates drive gates and the clamps carry leakage alone
* The core runs while any channel is up: ENABLE is the NAND of PD0 to PD3. A downed channel steers its own
* branch into a dummy diode, so the core and the other branches never see it.
XM13 ENABLE PD0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 ENABLE PD1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 ENABLE PD2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 ENABLE PD3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 ENABLE PD0 STACK1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 STACK1 PD1 STACK2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 STACK2 PD2 STACK3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 STACK3 PD3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 PDALL ENABLE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 PDALL ENABLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamps, with every channel down
XM23 pgate ENABLE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 ngate PDALL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM25 kick PDALL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends shared_bias

* misty-lens constant-gm bias, NBIAS at 25 uA per 4 um of tail width (tt)
.subckt bias VDD VSS NBIAS PD

* beta multiplier core
* unit device, long L for matching
XM1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* K = 4 against XM1
XM2 casc ngate degen VSS sky130_fd_pr__nfet_01v8 W=128 L=8 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
* sets Iu, about 0.1 V across it
XR1 degen VSS VSS sky130_fd_pr__res_high_po W=1.41 L=15.5

* cascode over XM2
* wide for a low VGS
XM3 pgate shift casc VSS sky130_fd_pr__nfet_01v8 W=128 L=1 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
* level shift, leaves XM2 0.19 V above VDSAT at ss_cold
* At L = 70 the mirror's XM4 kept 0.06 V over VDSAT at fs, 1.71 V, 100 C with low poly, and the current moved
* 5.6 % between 1.71 V and 1.89 V. L = 60 gives 0.12 V there and 3.9 %.
XR2 shift ngate VSS sky130_fd_pr__res_high_po W=1.41 L=60

* PMOS mirror
* low-Vt for headroom, short L for a fast start, wide for 0.1 V over VDSAT at 41 uA (ss, 100 C, low poly)
XM4 shift pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=4 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
* diode, VSG 0.72 V at tt
XM5 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=128 L=4 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28

* output branch
* 4x XM5, 100 uA at tt
XM6 NBIAS pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=512 L=4 nf=64 ad=148.48 as=148.48 pd=1061.12 ps=1061.12
* four 4 um tail units, 100 uA
XM7 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 4 pF bypass against VDD ripple
XC1 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45

* start-up
* weak pull-up, 0.8 uA to 1.5 uA; at L = 20 the model fails its own parameter check (Pclm < 0)
* Its gate is on PD, so in power-down it neither restarts the core nor fights the kick clamp.
XM8 kick PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outruns the pull-up 4x or more once the core runs
XM9 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source on ngate, so its VGS goes negative once the core runs
XM10 pgate kick ngate VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* power-down
* minimum sizes: the inverter drives only gates and the clamps carry leakage alone
XM11 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clamps
* Each holds its node at the rail that turns the core off. The kick node is clamped too, because a floating kick
* would let XM10 conduct from the pgate clamp into the ngate clamp.
XM13 pgate PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 ngate PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM15 kick PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias

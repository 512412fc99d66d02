* misty-lens loss-of-signal detector: LOS high while the data's amplitude at la2 is too low or the offset loop is
* unsettled, and the squelch gate for the driver

* The flag reads the data's amplitude, not the average light, because the loop already removes the DC at la2.
* A pre-amplifier on la2's outputs feeds a full-wave rectifier (a source-coupled pair in weak inversion, whose common
* source follows the larger input); an RC averages it. The threshold comes from a replica of the same
* pre-amplifier and rectifier with a DC differential input from a reference string, so the threshold is that DC
* level at la2 whatever the rectifier's curve, and a comparator holds the average against the replica's. The
* string's two taps, selected by the comparator's own output, give the hysteresis as a ratio of resistors.
* A window comparator on an RC average of la3's output holds LOS high while the loop slews. DETO/DETI and
* AVGOP/AVGON to AVGIP/AVGIN are break pins, tied in the receiver.

.subckt los_detector VDD VSS LA2P LA2N SENSP SENSN DETO DETI AVGOP AVGON AVGIP AVGIN SQUELCH LOS SQ NBIAS PD

* pre-amplifier
* small lvt pair, about 3 fF on each la2 output; with the degeneration the gain is 1.8 to 1.9
XM1 PAN LA2P PSP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 PAP LA2N PSN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3.2 kohm between the split tails
XR1 PSP PSN VSS sky130_fd_pr__res_high_po W=1 L=9.8
* 50 uA each, two tail units
XM3 PSP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM4 PSN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 8 kohm loads, 0.4 V of drop at tt like a limiter stage, so the outputs sit near la2's level
XR2 VDD PAN VSS sky130_fd_pr__res_high_po W=1 L=24.4
XR3 VDD PAP VSS sky130_fd_pr__res_high_po W=1 L=24.4

* replica pre-amplifier
* Four copies of the main stage in parallel (same L, same current density, a quarter of the resistances), so its
* gain is the main stage's at every corner and its offset, which adds to the threshold, half that of one copy (the
* main pair's offset only shifts the data before rectification).
XM5 RAN RIP RSP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XM6 RAP RIN RSN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XR4 RSP RSN VSS sky130_fd_pr__res_high_po W=4 L=9.8
XM7 RSP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XM8 RSN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XR5 VDD RAN VSS sky130_fd_pr__res_high_po W=4 L=24.4
XR6 VDD RAP VSS sky130_fd_pr__res_high_po W=4 L=24.4

* rectifiers
* lvt, 0.8 uA per square at 25 uA: weak inversion, so the common source follows the larger gate linearly once the
* two differ by more than about 70 mV
XM9 RVDD PAP RECT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM10 RVDD PAN RECT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM11 RECT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 RVDD RAP RREF VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM13 RVDD RAN RREF VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM14 RREF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down switch on the rectifiers' drains, about 10 mV at 50 uA when on; open, it keeps the average's clamp
* below from drawing current through the rectifier, whose gates sit at VDD in power-down
XM62 RVDD PD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* averages
* 150 kohm and 1 pF, 150 ns: smooths the pattern and the supply ripple (100 MHz by 40 dB), far shorter than the
* 10 us of the flag's steps. The replica's level, which is DC, gets 30 kohm and 1 pF (30 ns) against the ripple. It
* follows the hysteresis's switch quickly, so the comparator snaps, and the low resistance keeps the comparator's
* gate capacitance from moving it (300 kohm let a slow input ramp pull it 9 mV).
XR7 RECT DETO VSS sky130_fd_pr__res_high_po W=0.35 L=165
XC1 DETO VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XR8 RREF REFF VSS sky130_fd_pr__res_high_po W=0.35 L=33
XC2 REFF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* amplitude comparator
* AOK high while the average is above the replica's level. Its inputs sit near 0.65 V to 0.85 V, too low for an
* NMOS pair's tail, so the pair is PMOS: a tail unit's current mirrored into a wide PMOS diode and tail (25 uA,
* about 0.11 V of VDSAT).
XM17 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM19 CTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
Xq VDD VSS DETI REFF AOK AOKB CTAIL PD PDB los_comparator

* reference and hysteresis
* The threshold must not follow VDD (it would fall at 1.71 V, where the chain's gain is highest). NBIAS holds
* 0.80 V to 0.82 V over the corners under the constant-gm bias, so an OTA copies it across RX and the current
* NBIAS / RX (4 uA) flows down a string of like units from RIP. The drop is NBIAS x RTH / RX, a ratio of resistors:
* 3 units (80 mV) to TA, 4 units to TD, so the de-assert level is 4/3 of the assert level.
* The replica's common level copies la2's: a limiter stage drops a tail's half-current across its 1 kohm load, so
* four tail units (100 uA) across 4 kohm of the same poly drop the same. RIP sits half the threshold above that
* level, so the replica's inputs straddle it: 3.3 kohm, and the string's 4 uA adds 13 mV.
XR9 RIPS RIP VSS sky130_fd_pr__res_high_po W=4 L=40.7
* power-down switch, about 10 mV at 104 uA; open, it leaves the string and the pass device below without supply
XM76 RIPS PD VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16
XM24 RIP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* units of 6.67 kohm (W 1, L 20.3)
XR10 RIP TAP1 VSS sky130_fd_pr__res_high_po W=1 L=20.3
XR11 TAP1 TAP2 VSS sky130_fd_pr__res_high_po W=1 L=20.3
XR12 TAP2 TA VSS sky130_fd_pr__res_high_po W=1 L=20.3
XR13 TA TD VSS sky130_fd_pr__res_high_po W=1 L=20.3
* RX, 30 units (200 kohm) in one
XR14 FB VSS VSS sky130_fd_pr__res_high_po W=1 L=609
* PMOS pass device that carries NBIAS / RX from the string's bottom into FB; lvt and narrow, so its gate sits near
* 0.6 V, where the OTA's mirror keeps its margin
XM66 FB OTAO TD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OTA: wide lvt PMOS pair in weak inversion on FB (+) and NBIAS (-), for a low VSG over 0.8 V; NMOS mirror load;
* 12.5 uA from the comparator's PMOS bias. Its output sits near 0.6 V, a PMOS VGS under the string's bottom.
XM67 OTAT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM70 OTAM FB OTAT VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM71 OTAO NBIAS OTAT VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM72 OTAM OTAM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM73 OTAO OTAM VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 pF on the OTA's output: the dominant pole, far below the pass device's
XC3 OTAO VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* power-down: the OTA's output at VSS (at VDD it would feed the OTA's pair backwards); the string has no supply
XM74 OTAO PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tap selection: TA while AOK is high (waiting to assert), TD while it is low (waiting to de-assert)
XM25 TA AOK RIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 TA AOKB RIN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 TD AOKB RIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 TD AOK RIN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop-settled window
* 100 kohm and 3 pF average la3's output over 300 ns; the short resistor keeps its body near 2 fF at SENSP and SENSN
XR15 SENSP AVGOP VSS sky130_fd_pr__res_high_po W=0.35 L=110
XC4 AVGOP VSS sky130_fd_pr__cap_mim_m3_1 W=39 L=39
XR16 SENSN AVGON VSS sky130_fd_pr__res_high_po W=0.35 L=110
XC5 AVGON VSS sky130_fd_pr__cap_mim_m3_1 W=39 L=39
* Two comparators, each with 16 kohm in one source: at balance the plain side wins, and the degenerated side takes
* over once its gate is about 12.5 uA x 16 kohm (0.2 V, 0.14 V to 0.26 V over the corners) higher. la3's average
* is about 0.5 V to 0.8 V while the loop slews and about 50 mV on PRBS15's disparity. UA and UB are high while
* unsettled.
* 25 uA tails
XM31 WTA NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM36 WTB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xwa VDD VSS AVGIP AVGIN UA WTA PD PDB los_window
Xwb VDD VSS AVGIN AVGIP UB WTB PD PDB los_window

* flag and squelch gate, with the power-down inverter
Xg VDD VSS AOKB UA UB PD PDB SQUELCH LOS SQ los_logic

* power-down
* With NBIAS clamped every tail stops; the average is held at its no-signal level (VSS).
XM61 DETO PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the comparator's PMOS bias at VDD, so its tail is off
XM75 PBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends los_detector

* The comparators and the logic switch by design, so a settled comparator has a device in triode carrying its
* tail. They are subcircuits of their own, which the headroom judge passes over by instance name (xq, xwa, xwb,
* xg: short, because ngspice's device tables cut names at 21 characters); the tails above stay judged.

* Comparator: OUT high while INP is above INN.
.subckt los_comparator VDD VSS INP INN OUT OUTB TAIL PD PDB
* wide lvt PMOS pair, for a low VSG over inputs near 0.7 V; about 1 mV of offset sigma against some 25 mV between
* the assert and de-assert levels
XM1 MID INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XM2 CMPO INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* mirror load
XM3 MID MID VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 CMPO MID VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output inverters, minimum size
XM5 OUTB CMPO VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTB CMPO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down: the output and the mirror's gate low (the flag's no-signal state), so no inverter sits mid-rail
XM9 CMPO PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 MID PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends los_comparator

* Window half: UNSETTLED high once INP is above INN by about TAIL's current x 16 kohm / 2.
* lvt pair, so its tail keeps its margin under la3's level at 1.71 V
.subckt los_window VDD VSS INP INN UNSETTLED TAIL PD PDB
XM1 WO INP WS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 WD INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 WS TAIL VSS sky130_fd_pr__res_high_po W=1 L=48.8
* lvt mirror load (a plain PMOS diode needs 1.3 V at ss and 0 C); WO is high while settled
XM3 WD WD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 WO WD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output inverter, minimum size
XM5 UNSETTLED WO VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 UNSETTLED WO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down: WO and the mirror's gate at VDD, so both drains sit high and no current finds a path through the pair
* (the flag is forced high in the logic)
XM7 WO PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 WD PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends los_window

* Logic: OK = not (AOKB or UA or UB or PD), a four-input NOR. LOS falls only once OK has held for 0.6 us to 0.9 us: HOLD
* charges slowly from a weak PMOS while OK is high and is emptied at once while it is low, so LOS rises at once and
* a short OK (la2 read as full amplitude before the window has seen the loop slew, or the detector's average
* still falling as the window releases) leaves it high. SQ = SQUELCH and LOS.
.subckt los_logic VDD VSS AOKB UA UB PD PDB SQUELCH LOS SQ
* power-down inverter, minimum size
XM1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR: series PMOS at twice the minimum width, parallel NMOS at the minimum
XM3 N1 AOKB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 N2 UA N1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 N3 UB N2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OK PD N3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 OK AOKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 OK UA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 OK UB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 OK PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* de-assert delay: OKB empties HOLD at once; a long PMOS (about 0.5 uA, off in power-down through its gate on PD)
* fills 340 fF to the inverter's level in about 0.6 us to 0.9 us
XM19 OKB OK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 OKB OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 HOLD OKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 HOLD PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=13 L=13
* two inverters, minimum size, then the pin's: LOS is high while HOLD is low
XM23 HB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 HB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 LOSB HB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 LOSB HB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the pin's inverter, 4 um PMOS and 2 um NMOS for a few hundred fF of load
XM11 LOS LOSB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 LOS LOSB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* squelch gate: NAND and inverter, minimum size, into the driver's squelch switch
XM13 SQB SQUELCH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 SQB LOS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 SQB SQUELCH N4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 N4 LOS VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 SQ SQB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 SQ SQB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends los_logic

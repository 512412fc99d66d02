* misty-lens four-channel array at the fiber ribbon's 250 um pitch, one shared bias core

* DVDDk and DVSSk are tile k's own rails at the detector edge, where that channel's detectors take their bias.
* They carry the detectors' current only and are not to be tied to the pads.
.subckt receiver_array VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N
+ DVDD0 DVSS0 DVDD1 DVSS1 DVDD2 DVSS2 DVDD3 DVSS3 PD0 PD1 PD2 PD3 SQUELCH LOS0 LOS1 LOS2 LOS3
Xch0 DVDD0 DVSS0 IN0P IN0N OUT0P OUT0N IBIAS0 PD0 SQUELCH LOS0 channel
Xch1 DVDD1 DVSS1 IN1P IN1N OUT1P OUT1N IBIAS1 PD1 SQUELCH LOS1 channel
Xch2 DVDD2 DVSS2 IN2P IN2N OUT2P OUT2N IBIAS2 PD2 SQUELCH LOS2 channel
Xch3 DVDD3 DVSS3 IN3P IN3N OUT3P OUT3N IBIAS3 PD3 SQUELCH LOS3 channel
* between the pads, in the middle of the array
Xbias VDD VSS IBIAS0 IBIAS1 IBIAS2 IBIAS3 PD0 PD1 PD2 PD3 shared_bias

Xsupply VDD VSS DVDD0 DVSS0 DVDD1 DVSS1 DVDD2 DVSS2 DVDD3 DVSS3 array_supply

* bias wires, 0.15 fF/um from the core to each tile's diode
Cibias0 IBIAS0 DVSS0 80f
Cibias1 IBIAS1 DVSS1 40f
Cibias2 IBIAS2 DVSS2 40f
Cibias3 IBIAS3 DVSS3 80f

* coupling between neighbouring tiles
* Tiles are copies, so channel k's INN, OUTN and bias wire face channel k+1's INP, OUTP and bias wire across the
* tile boundary. Each pair is estimated at 0.5 fF (about 100 um side by side at 20 um or more over the substrate),
* and the bias wires of channels 0 and 1 (2 and 3) run together past tile 1 (2) for 1 fF.
Cin01 IN0N IN1P 0.5f
Cin12 IN1N IN2P 0.5f
Cin23 IN2N IN3P 0.5f
Cout01 OUT0N OUT1P 0.5f
Cout12 OUT1N OUT2P 0.5f
Cout23 OUT2N OUT3P 0.5f
Cibias01 IBIAS0 IBIAS1 1f
Cibias23 IBIAS2 IBIAS3 1f
.ends receiver_array

* rails and decoupling from the pads to each tile, also used by the start-up bench
.subckt array_supply VDD VSS DVDD0 DVSS0 DVDD1 DVSS1 DVDD2 DVSS2 DVDD3 DVSS3
* rails
* 40 um of met5 for each of VDD and VSS along the array, pads between channels 1 and 2. The far tile loses about
* 3 mV a rail at 7 mA a channel.
Rvdd1 VDD DVDD1 sky130_fd_pr__res_generic_m5 w=40 l=125
Rvdd0 DVDD1 DVDD0 sky130_fd_pr__res_generic_m5 w=40 l=250
Rvdd2 VDD DVDD2 sky130_fd_pr__res_generic_m5 w=40 l=125
Rvdd3 DVDD2 DVDD3 sky130_fd_pr__res_generic_m5 w=40 l=250
Rvss1 VSS DVSS1 sky130_fd_pr__res_generic_m5 w=40 l=125
Rvss0 DVSS1 DVSS0 sky130_fd_pr__res_generic_m5 w=40 l=250
Rvss2 VSS DVSS2 sky130_fd_pr__res_generic_m5 w=40 l=125
Rvss3 DVSS2 DVSS3 sky130_fd_pr__res_generic_m5 w=40 l=250

* decoupling, 25 pF a tile
* Each capacitor has a 34 ohm poly resistor in series, so the four give 100 pF behind 8.5 ohm, about 1.9 times
* sqrt(L/C) of the 2 nH bond-wire loop. At 1.5 times the low-poly corner still showed the bond wires' resonance as
* a hump near 530 MHz, and an undamped capacitor would ring with them inside the channels' band.
XCd0 DECAP0 DVSS0 sky130_fd_pr__cap_mim_m3_1 W=56 L=56 m=4
XRd0 DVDD0 DECAP0 sky130_fd_pr__res_generic_po W=18 L=12.7
XCd1 DECAP1 DVSS1 sky130_fd_pr__cap_mim_m3_1 W=56 L=56 m=4
XRd1 DVDD1 DECAP1 sky130_fd_pr__res_generic_po W=18 L=12.7
XCd2 DECAP2 DVSS2 sky130_fd_pr__cap_mim_m3_1 W=56 L=56 m=4
XRd2 DVDD2 DECAP2 sky130_fd_pr__res_generic_po W=18 L=12.7
XCd3 DECAP3 DVSS3 sky130_fd_pr__cap_mim_m3_1 W=56 L=56 m=4
XRd3 DVDD3 DECAP3 sky130_fd_pr__res_generic_po W=18 L=12.7
.ends array_supply

* receiver core for the loss-of-signal benches: 8 uA of light per detector, the offset loop and the flag's inputs
* broken out, squelch off

.include receiver_cells.spice
.include stimulus/prbs7_1g_unit.spice

* supply, with the specification's ripple added by Eripple (gain 0 or 20 mV)
Vsupply VDDS 0 DC {vdd}
Vripple RIPPLE 0 DC 0 SIN(0 1 100MEG)
Eripple VDD VDDS RIPPLE 0 0

* light: 8 uA average, PRBS7 of Eopt's gain (0 until a transient sets it)
Vaverage AVERAGE 0 DC 99.5u
Eopt OPT AVERAGE UNIT 0 0
Xdetectors OPT VDD 0 INP INN detectors

* test current into the inputs, 1 uA per volt of RAMP, as Itest in the offset bench
Vramp RAMP 0 DC 0
Gtest INN INP RAMP 0 1u

Xcore VDD 0 INP INN OUTP OUTN TIAP TIAN TIAP TIAN TCM TCM INTP INTN CANP CANN ICM ICM PD
+ DETO DETI AVGOP AVGON SETTLED SETTLED SQUELCH LOS receiver_core
Vpd PD 0 DC 0
Vsquelch SQUELCH 0 DC 0
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f
Clos LOS 0 100f

* the loop-settled window's inputs held level, so LOS follows the amplitude comparator alone
Vsettled SETTLED 0 DC 1.4
* the amplitude comparator's input, opened
Vdeti DETI 0 DC 0

* offset loop switch: closed through 1 ohm for the operating point, then opened with the pair's gates held there
Rclosep INTP CANP 1
Rclosen INTN CANN 1
Vholdp HOLDP 0 DC 0
Vholdn HOLDN 0 DC 0
Ropenp CANP HOLDP 1T
Ropenn CANN HOLDN 1T

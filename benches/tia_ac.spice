* misty-lens TIA transimpedance at its own outputs, loaded by one limiter stage
.param vdd=1.8

.include ../circuits/tia.spice
.include ../circuits/la_stage.spice
.include ../circuits/bias.spice
.include detector.spice

Vsupply VDD 0 DC {vdd}
Vopt OPT 0 DC 0 AC 1
Xdetectors OPT VDD 0 INP INN detectors
Xbias VDD 0 NBIAS PD bias
Vpd PD 0 DC 0

* loops closed as in receiver_core
Xtia VDD 0 INP INN OUTP OUTN OUTP OUTN CM CM CANP CANN NBIAS PD tia
Xload VDD 0 OUTP OUTN LAP LAN NBIAS la_stage

* The integrator holds the pair's gates near 3/4 of VDD (1.27 V to 1.42 V); 1 Mohm keeps that hold quiet at AC.
Vhold HOLD 0 DC {0.75*vdd}
Rholdp HOLD CANP 1Meg
Rholdn HOLD CANN 1Meg

.control
op
ac dec 40 1MEG 1G
let zt_db = db((v(outp) - v(outn)) / 80.4m)
meas ac zt_min_dbohm MIN zt_db from=2MEG to=200MEG
print zt_min_dbohm
.endc
.end

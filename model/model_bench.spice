* receiver model with its detectors and output loads

* model_card.spice is written into the run folder with the run, which is the working folder of ngspice. It sets vdd
* and the .model card named receiver.
.include model_card.spice
.include ../benches/detector.spice

Xdetectors OPT VDD 0 INP INN detectors
Nreceiver VDD 0 INP INN OUTP OUTN receiver
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

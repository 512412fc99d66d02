* receiver with its detectors and output loads, powered up

.include receiver_cells.spice

Xdetectors OPT VDD 0 INP INN detectors
Xreceiver VDD 0 INP INN OUTP OUTN PD SQUELCH LOS receiver
Vpd PD 0 DC 0
* squelch off, as in every bench of a specification row
Vsquelch SQUELCH 0 DC 0
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

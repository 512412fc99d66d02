* MSM detector pair, bench model

* OPT carries the optical power at 1 V per watt against the bench's ground. The upper detector pushes its
* photocurrent from VDD into INP and the lower one pulls the same current out of INN, each with its capacitance to
* its own rail. Both sources are controlled against node 0, not against VSS, because any movement of the on-chip
* VSS would otherwise read as light (80 uA per mV).
.subckt detectors OPT VDD VSS INP INN
Gupper VDD INP OPT 0 80.4m
Cupper INP VDD 60f
Glower INN VSS OPT 0 80.4m
Clower INN VSS 60f
.ends detectors

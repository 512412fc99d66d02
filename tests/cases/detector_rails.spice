* detector pair with its VSS pin lifted off the bench's ground
.include ../../benches/detector.spice

* 99.5 uW of light is 8 uA per detector
Vopt OPT 0 DC 99.5u
Vdd VDD 0 DC 1.8
Vss VSS 0 DC 0
Vinp INP 0 DC 1.26
Vinn INN VSS DC 1.26
Xdetectors OPT VDD VSS INP INN detectors

* current into INP and out of INN, with VSS on the ground and 10 mV above it
.control
op
let upper = i(vinp)*1e6
let lower = -i(vinn)*1e6
echo "upper_ground_ua = $&upper"
echo "lower_ground_ua = $&lower"
alter vss dc = 10m
op
let upper = i(vinp)*1e6
let lower = -i(vinn)*1e6
echo "upper_lifted_ua = $&upper"
echo "lower_lifted_ua = $&lower"
.endc
.end

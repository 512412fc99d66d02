* misty-lens supply current, outputs and LOS in power-down, with squelch low and high
.param vdd=1.8

.include receiver_cells.spice

Vsupply VDD 0 DC {vdd}
Vopt OPT 0 DC 0
Vpd PD 0 DC {vdd}
Vsquelch SQUELCH 0 DC 0
Xdetectors OPT VDD 0 INP INN detectors
Xreceiver VDD 0 INP INN OUTP OUTN PD SQUELCH LOS receiver
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

.csparam vdd_value={vdd}

.control
* dark, PD high, squelch low and then high; each figure is the worse of the two
op
let pd_supply_low_ua = -i(vsupply) * 1e6
let output_low = abs(v(outp) - v(outn)) * 1e3
let los_low = (v(vdd) - v(los)) * 1e3
set output_low = "$&output_low"
set los_low = "$&los_low"
let pd_outp_v = v(outp)
print pd_supply_low_ua pd_outp_v
alter vsquelch dc = $&vdd_value
op
let pd_supply_high_ua = -i(vsupply) * 1e6
print pd_supply_high_ua
let output_high = abs(v(outp) - v(outn)) * 1e3
let los_high = (v(vdd) - v(los)) * 1e3
* outputs within 10 mV of each other, and LOS's distance from VDD
let pd_output_mv = output_high
if $output_low > output_high
  let pd_output_mv = $output_low
end
let pd_los_drop_mv = los_high
if $los_low > los_high
  let pd_los_drop_mv = $los_low
end
print pd_output_mv pd_los_drop_mv
.endc

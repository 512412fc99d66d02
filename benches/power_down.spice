* misty-lens supply current and outputs in power-down
.param vdd=1.8

.include receiver_cells.spice

Vsupply VDD 0 DC {vdd}
Vopt OPT 0 DC 0
Vpd PD 0 DC {vdd}
Xdetectors OPT VDD 0 INP INN detectors
Xreceiver VDD 0 INP INN OUTP OUTN PD receiver
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

.control
* dark, PD high
op
let pd_supply_ua = -i(vsupply) * 1e6
let pd_output_mv = abs(v(outp) - v(outn)) * 1e3
let pd_outp_v = v(outp)
let pd_bias_gate_v = v(xreceiver.xcore.xbias.pgate)
print pd_supply_ua pd_output_mv pd_outp_v
.endc

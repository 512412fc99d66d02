* misty-lens input range: 1 Gb/s PRBS7 eye with supply ripple at a chosen average and peak-to-peak light
.param vdd=1.8
.param average_ua=8
.param swing_ua=4
.param ripple_mv=20

.include receiver_bench.spice
.include stimulus/prbs7_1g_unit.spice
Vsupply VDD 0 DC {vdd} AC 0 SIN({vdd} {ripple_mv * 1e-3} 100MEG)
Itest INN INP DC 0

* light
* OPT is in watts at 1 V per watt and the detectors give 80.4 mA/W, so 1 uA per detector is 12.44 uW.
* UNIT is 0 before the first bit, so the operating point sits at the average light.
Vaverage AVERAGE 0 DC {average_ua * 1e-6 / 80.4e-3} AC 1
Eopt OPT AVERAGE UNIT 0 {swing_ua * 0.5e-6 / 80.4e-3}

.control
* the eye bench's analysis, first and unchanged, so its settled loop and judging are the same
op
let can_start = v(xreceiver.canp) - v(xreceiver.cann)
set can_start = "$&can_start"
alter itest dc = 0.5u
op
let can_scale_v_per_ua = (v(xreceiver.canp) - v(xreceiver.cann) - $can_start) / 0.5
print can_scale_v_per_ua
alter itest dc = 0

save outp outn xreceiver.canp xreceiver.cann vsupply#branch opt
tran 5p 305n 0 20p
let light_peak_to_peak_ua = (vecmax(v(opt)) - vecmin(v(opt))) * 80.4m * 1e6
print light_peak_to_peak_ua
linearize
let vout = v(outp) - v(outn)
let vcan = v(xreceiver.canp) - v(xreceiver.cann)
let isupply = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata eye.dat vout vcan isupply

* detector bias and cancellation steering at the average light
* UNIT is 0 at time 0, so this operating point is at the average light. The transient's save list would hide
* the nodes read here, so every node is saved again.
save all
op
let light_average_ua = v(opt) * 80.4m * 1e6
print light_average_ua
let upper_bias_v = v(vdd) - v(inp)
let lower_bias_v = v(inn)
print upper_bias_v lower_bias_v
let drop_p = v(xreceiver.xcore.xtia.sourcep) - v(xreceiver.xcore.xtia.cantail)
let drop_n = v(xreceiver.xcore.xtia.sourcen) - v(xreceiver.xcore.xtia.cantail)
let steered_fraction = abs(drop_p - drop_n) / (drop_p + drop_n)
print steered_fraction
let can_gate_difference_v = v(xreceiver.canp) - v(xreceiver.cann)
let integrator_outp_v = v(xreceiver.xcore.xintegrator.outp)
let integrator_outn_v = v(xreceiver.xcore.xintegrator.outn)
let tia_offset_mv = (v(xreceiver.tiap) - v(xreceiver.tian)) * 1e3
print can_gate_difference_v integrator_outp_v integrator_outn_v tia_offset_mv
show m : vgs vds vbs vdsat id > devices_lit.txt

* small-signal transimpedance at the average light, and the 20 mV of ripple at 100 MHz referred to the input
ac lin 1 20MEG 20MEG
let zt_20m_kohm = mag(v(outp) - v(outn)) / 80.4m / 1e3
print zt_20m_kohm
ac lin 1 100MEG 100MEG
let zt_100m = mag(v(outp) - v(outn)) / 80.4m
set zt_100m = "$&zt_100m"
alter vaverage ac = 0
alter vsupply ac = 1
ac lin 1 100MEG 100MEG
let ripple_ua = 20m * mag(v(outp) - v(outn)) / $zt_100m * 1e6
print ripple_ua
alter vsupply ac = 0

* detector bias, dark
alter vaverage dc = 0
op
let dark_upper_bias_v = v(vdd) - v(inp)
let dark_lower_bias_v = v(inn)
print dark_upper_bias_v dark_lower_bias_v
.endc

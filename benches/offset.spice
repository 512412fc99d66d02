* misty-lens input offset, loop closed and open, and the dark steering, one mismatch sample
.param vdd=1.8
.param mc_mm_switch=1

.include ../circuits/receiver.spice
.include ../circuits/tia.spice
.include ../circuits/limiting_amp.spice
.include ../circuits/la_stage.spice
.include ../circuits/cml_driver.spice
.include ../circuits/offset_integrator.spice
.include ../circuits/bias.spice
.include ../circuits/los_detector.spice
.include detector.spice

Vsupply VDD 0 DC {vdd}
Vopt OPT 0 DC 0 AC 1
Itest INN INP DC 0
Xdetectors OPT VDD 0 INP INN detectors
Xcore VDD 0 INP INN OUTP OUTN TIAP TIAN TIAP TIAN TCM TCM INTP INTN CANP CANN ICM ICM PD DET DET AVGP AVGN AVGP AVGN SQUELCH LOS receiver_core
Vpd PD 0 DC 0
* squelch off, as in every bench of a specification row
Vsquelch SQUELCH 0 DC 0
Cloadp OUTP 0 100f
Cloadn OUTN 0 100f

* offset loop switch: closed through 1 ohm, opened by swapping the resistors so HOLD sets the pair's gates
Rclosep INTP CANP 1
Rclosen INTN CANN 1
Ropenp CANP HOLD 1T
Ropenn CANN HOLD 1T
Vhold HOLD 0 DC 0

.control
* closed loop, dark
op
let vout_dark = v(outp) - v(outn)
set vout_dark = "$&vout_dark"
let gate_cm = (v(canp) + v(cann)) / 2
set gate_cm = "$&gate_cm"
* the feedback resistors' drops, whose difference carries the loop's steering (the amplifier's inputs draw none)
let rf_dark = (v(tian) - v(inp)) - (v(tiap) - v(inn))
set rf_dark = "$&rf_dark"
* every device's operating point, for the headroom post script
show m : vgs vds vbs vdsat id > devices_dark.txt
ac lin 1 20MEG 20MEG
let residual_offset_ua = abs($vout_dark) / (mag(v(outp) - v(outn)) / 80.4m) * 1e6
print residual_offset_ua

* closed loop, 8 uA of light per detector
alter vopt dc = 99.5u
op
show m : vgs vds vbs vdsat id > devices_lit.txt

* steering, from the degeneration voltages, so no device is named
let drop_p = v(xcore.xtia.sourcep) - v(xcore.xtia.cantail)
let drop_n = v(xcore.xtia.sourcen) - v(xcore.xtia.cantail)
let steered_fraction = abs(drop_p - drop_n) / (drop_p + drop_n)
print steered_fraction
alter vopt dc = 0

* OTA gain at the lit operating point, from a 0.5 uA step of Itest
alter vopt dc = 99.5u
op
let can_step_first = v(canp) - v(cann)
let sum_step_first = v(xcore.xintegrator.sump) - v(xcore.xintegrator.sumn)
set can_step_first = "$&can_step_first"
set sum_step_first = "$&sum_step_first"
alter itest dc = 0.5u
op
let can_step = v(canp) - v(cann) - $can_step_first
let sum_step = v(xcore.xintegrator.sump) - v(xcore.xintegrator.sumn) - $sum_step_first
let ota_gain = abs(can_step / sum_step)
print ota_gain
alter itest dc = 0
alter vopt dc = 0

* open loop, gates held at the closed loop's common mode; two Newton steps on the TIA output
alter rclosep = 1e12
alter rclosen = 1e12
alter ropenp = 1
alter ropenn = 1
alter vhold dc = $gate_cm
op
let tia_first = v(tiap) - v(tian)
set tia_first = "$&tia_first"
let rf_first = (v(tian) - v(inp)) - (v(tiap) - v(inn))
set rf_first = "$&rf_first"
alter itest dc = 0.1u
op
let tia_slope = (v(tiap) - v(tian) - $tia_first) / 0.1u
set tia_slope = "$&tia_slope"
* Dark steering: the current that the loop steers into the inputs in the dark, as the test current that would move
* the feedback resistors' drops as far (the figure that rules out a flag on the average light)
let rf_slope = ((v(tian) - v(inp)) - (v(tiap) - v(inn)) - $rf_first) / 0.1u
let dark_steering_ua = $rf_dark / rf_slope * 1e6
print dark_steering_ua
let estimate = -$tia_first / $tia_slope
set estimate = "$&estimate"
alter itest dc = $estimate
op
let open_loop_offset_ua = ($estimate - (v(tiap) - v(tian)) / $tia_slope) * 1e6
print open_loop_offset_ua
let open_loop_residual_mv = (v(tiap) - v(tian)) * 1e3
print open_loop_residual_mv
.endc

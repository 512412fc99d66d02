* array eye bench: light, ripple, loop-state scale and record of the four channels; the decks add the rest
* Five receivers at the eye bench's fixed 20 ps bound took 9.3 to 11 minutes of one core a run. The truncation
* error held seven times tighter with a 200 ps bound, as in the power-up bench, gave the same widths within 0.005 UI
* at tt and takes about a third less.
.options trtol=1

* power-down toggle
* toggle_channel = -1 keeps every channel up. Otherwise that channel's PD rises once at the start of the judged
* window, which then lies a pattern period later than in the plain runs (bit 300), so that the period before the
* toggle is as settled as the plain runs' window.
.param aggressor_delay_ui=0 toggle_channel=-1
.param toggle_time=301e-9
.param stop_time={toggle_channel < 0 ? 305e-9 : 432e-9}

.include array_bench.spice
.include stimulus/array_prbs7_1g.spice

* ripple at the ideal source, behind the package
Vsupply SUPPLY 0 DC {vdd} SIN({vdd} 20m 100MEG)

* loop-state scale
Itest0 IN0N IN0P DC 0
Itest1 IN1N IN1P DC 0
Itest2 IN2N IN2P DC 0
Itest3 IN3N IN3P DC 0

.csparam vdd_value={vdd}
.csparam aggressor_delay_ui={aggressor_delay_ui}
.csparam toggle_channel={toggle_channel}
.csparam toggle_time={toggle_time}
.csparam stop_time={stop_time}
.csparam reference_receiver={reference_receiver}

.control
let toggle_time_ns = toggle_time * 1e9
print aggressor_delay_ui toggle_channel toggle_time_ns reference_receiver

* loop state per microampere at each input, from two operating points
* Every Itest steps at once, because each flows between its own channel's inputs and draws nothing from the rails.
op
let can0 = v(xarray.xch0.canp) - v(xarray.xch0.cann)
let can1 = v(xarray.xch1.canp) - v(xarray.xch1.cann)
let can2 = v(xarray.xch2.canp) - v(xarray.xch2.cann)
let can3 = v(xarray.xch3.canp) - v(xarray.xch3.cann)
set can0 = "$&can0"
set can1 = "$&can1"
set can2 = "$&can2"
set can3 = "$&can3"
if reference_receiver gt 0
  let can_reference = v(xreference.canp) - v(xreference.cann)
  set can_reference = "$&can_reference"
  alter itest_reference dc = 0.5u
end
alter itest0 dc = 0.5u
alter itest1 dc = 0.5u
alter itest2 dc = 0.5u
alter itest3 dc = 0.5u
op
let can_scale_v_per_ua_ch0 = (v(xarray.xch0.canp) - v(xarray.xch0.cann) - $can0) / 0.5
let can_scale_v_per_ua_ch1 = (v(xarray.xch1.canp) - v(xarray.xch1.cann) - $can1) / 0.5
let can_scale_v_per_ua_ch2 = (v(xarray.xch2.canp) - v(xarray.xch2.cann) - $can2) / 0.5
let can_scale_v_per_ua_ch3 = (v(xarray.xch3.canp) - v(xarray.xch3.cann) - $can3) / 0.5
print can_scale_v_per_ua_ch0 can_scale_v_per_ua_ch1 can_scale_v_per_ua_ch2 can_scale_v_per_ua_ch3
alter itest0 dc = 0
alter itest1 dc = 0
alter itest2 dc = 0
alter itest3 dc = 0
if reference_receiver gt 0
  let can_scale_v_per_ua_reference = (v(xreference.canp) - v(xreference.cann) - $can_reference) / 0.5
  print can_scale_v_per_ua_reference
  alter itest_reference dc = 0
end

* PD toggle, after the operating points, which keep every channel up
if toggle_channel ge 0
  let channel = toggle_channel
  let pd_rise = toggle_time + 100p
  let pd_high = vdd_value
  set channel = "$&channel"
  alter vpd$channel pwl = [ 0 0 $&toggle_time 0 $&pd_rise $&pd_high ]
end

* data
save out0p out0n out1p out1n out2p out2n out3p out3n
save xarray.xch0.canp xarray.xch0.cann xarray.xch1.canp xarray.xch1.cann
save xarray.xch2.canp xarray.xch2.cann xarray.xch3.canp xarray.xch3.cann
save vsupply#branch
if reference_receiver gt 0
  save refoutp refoutn xreference.canp xreference.cann
end
tran 5p $&stop_time 0 200p
linearize
let vout0 = v(out0p) - v(out0n)
let vout1 = v(out1p) - v(out1n)
let vout2 = v(out2p) - v(out2n)
let vout3 = v(out3p) - v(out3n)
let vcan0 = v(xarray.xch0.canp) - v(xarray.xch0.cann)
let vcan1 = v(xarray.xch1.canp) - v(xarray.xch1.cann)
let vcan2 = v(xarray.xch2.canp) - v(xarray.xch2.cann)
let vcan3 = v(xarray.xch3.canp) - v(xarray.xch3.cann)
let isupply = i(vsupply)
set wr_singlescale
set wr_vecnames
if reference_receiver gt 0
  let vout_reference = v(refoutp) - v(refoutn)
  let vcan_reference = v(xreference.canp) - v(xreference.cann)
  wrdata array_eye.dat vout0 vout1 vout2 vout3 vcan0 vcan1 vcan2 vcan3 vout_reference vcan_reference isupply
else
  wrdata array_eye.dat vout0 vout1 vout2 vout3 vcan0 vcan1 vcan2 vcan3 isupply
end
.endc

* misty-lens bias start-up from a supply ramp
.param vdd=1.8 ramp=1u
.include ../circuits/bias.spice

* The DC value serves .op and .dc, while the transient starts from the PWL at 0 V.
VDD vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Xbias vdd 0 nbias pd bias
Vpd pd 0 DC 0

* receiver tails, about 8 pF of gate
Xtails vdd nbias 0 0 sky130_fd_pr__nfet_01v8 W=1000 L=1 nf=250 ad=290 as=290 pd=2145 ps=2145

* sense mirror
Vsense vdd sense 0
Xsense sense nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The nodesets put .op and .dc in the conducting state even when the start-up is broken, so that a core stuck
* at zero current reads as a mismatch against bias_op_ua rather than as a settled bias.
.nodeset v(xbias.ngate)=0.77 v(xbias.pgate)={vdd-0.76}

.csparam vdd_value={vdd}
.csparam ramp_value={ramp}
.save vsense#branch

.control
op
let bias_op_ua = i(vsense)*1e6
print bias_op_ua
set op_ua = $&bias_op_ua

dc VDD 1.71 1.89 0.09
let swept = i(vsense)
let bias_vdd_change_pct = abs(swept[2] - swept[0])/swept[1]*100
print bias_vdd_change_pct
set change_pct = $&bias_vdd_change_pct

* step bound
let stop_time = ramp_value + 30u
let average_from = stop_time - 1u
let max_step = 5n
if ramp_value gt 100u
  let max_step = 20n
end
set stop_time = $&stop_time
set average_from = $&average_from
set max_step = $&max_step
tran $max_step $stop_time 0 $max_step

* final value and settling
meas tran bias_final avg i(vsense) from=$average_from to=$stop_time
let current = i(vsense)
let bias_end_ua = current[length(current) - 1]*1e6
let bias_min_ua = 12.5
let start_time = ramp_value*1.71/vdd_value
let outside = abs(current - bias_final) gt 0.05*abs(bias_final)
let after_start = time ge start_time
let last_outside = vecmax(time*outside*after_start)
let late_by = last_outside - start_time
let startup_us = (late_by + abs(late_by))/2*1e6

* dead-bias checks
let op_ua = $op_ua
let change_pct = $change_pct
let dead = 0
set failed = ""
set joiner = ""
if abs(bias_end_ua - op_ua) gt 0.05*op_ua
  set failed = "$failed$joiner bias_end_ua is more than 5 % away from bias_op_ua"
  set joiner = ","
  let dead = 1
end
if bias_end_ua le bias_min_ua
  set failed = "$failed$joiner bias_end_ua is not above bias_min_ua"
  set joiner = ","
  let dead = 1
end
if change_pct ge 5
  set failed = "$failed$joiner bias_vdd_change_pct is not under 5"
  let dead = 1
end
if dead gt 0
  echo "startup check failed:$failed"
  let startup_us = 1000
end

print bias_end_ua bias_min_ua
print startup_us
.endc
.end

* misty-lens shared bias start-up with the four channels' bias loads behind the package
.param vdd=1.8 ramp=1u
.include ../circuits/shared_bias.spice
.include ../circuits/channel.spice
.include ../circuits/receiver_array.spice

* package
* The DC value serves .op and .dc, while the transient starts from the PWL at 0 V.
Vsupply SUPPLY 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Lvdd SUPPLY PADVDD 1n
Rvdd PADVDD VDD 0.2
Lvss VSS PADVSS 1n
Rvss PADVSS 0 0.2

* shared core at the pads
Xbias VDD VSS IBIAS0 IBIAS1 IBIAS2 IBIAS3 PD0 PD1 PD2 PD3 shared_bias

* rails and decoupling of the array
Xsupply VDD VSS DVDD0 DVSS0 DVDD1 DVSS1 DVDD2 DVSS2 DVDD3 DVSS3 array_supply

* bias wires, as in the array
Cibias0 IBIAS0 DVSS0 80f
Cibias1 IBIAS1 DVSS1 40f
Cibias2 IBIAS2 DVSS2 40f
Cibias3 IBIAS3 DVSS3 80f
Cibias01 IBIAS0 IBIAS1 1f
Cibias23 IBIAS2 IBIAS3 1f

* channel bias loads
* Each channel's tails are lumped into one device with its drain on the tile's VDD, about 8 pF of gate, as in
* the single receiver's start-up bench. The 0 V sources sense each branch where its wire reaches the channel.
Vbranch0 IBIAS0 BRANCH0 0
Xload0 DVDD0 DVSS0 BRANCH0 NBIAS0 PD0 channel_bias
Vpd0 PD0 0 DC 0
Xtails0 DVDD0 NBIAS0 DVSS0 DVSS0 sky130_fd_pr__nfet_01v8 W=1000 L=1 nf=250 ad=290 as=290 pd=2145 ps=2145
Cnbias0 NBIAS0 DVSS0 45f

Vbranch1 IBIAS1 BRANCH1 0
Xload1 DVDD1 DVSS1 BRANCH1 NBIAS1 PD1 channel_bias
Vpd1 PD1 0 DC 0
Xtails1 DVDD1 NBIAS1 DVSS1 DVSS1 sky130_fd_pr__nfet_01v8 W=1000 L=1 nf=250 ad=290 as=290 pd=2145 ps=2145
Cnbias1 NBIAS1 DVSS1 45f

Vbranch2 IBIAS2 BRANCH2 0
Xload2 DVDD2 DVSS2 BRANCH2 NBIAS2 PD2 channel_bias
Vpd2 PD2 0 DC 0
Xtails2 DVDD2 NBIAS2 DVSS2 DVSS2 sky130_fd_pr__nfet_01v8 W=1000 L=1 nf=250 ad=290 as=290 pd=2145 ps=2145
Cnbias2 NBIAS2 DVSS2 45f

Vbranch3 IBIAS3 BRANCH3 0
Xload3 DVDD3 DVSS3 BRANCH3 NBIAS3 PD3 channel_bias
Vpd3 PD3 0 DC 0
Xtails3 DVDD3 NBIAS3 DVSS3 DVSS3 sky130_fd_pr__nfet_01v8 W=1000 L=1 nf=250 ad=290 as=290 pd=2145 ps=2145
Cnbias3 NBIAS3 DVSS3 45f

* The nodesets put .op and .dc in the conducting state even when the start-up is broken, so that a core stuck
* at zero current reads as a mismatch against the operating point rather than as a settled bias.
.nodeset v(xbias.ngate)=0.77 v(xbias.pgate)={vdd-0.76}

.csparam vdd_value={vdd}
.csparam ramp_value={ramp}
.save vbranch0#branch vbranch1#branch vbranch2#branch vbranch3#branch

.control
* operating point
op
let op_ua = vector(4)
foreach k 0 1 2 3
  let op_ua[$k] = i(vbranch$k)*1e6
  let branch{$k}_op_ua = op_ua[$k]
  print branch{$k}_op_ua
end
let branch_mean_op_ua = mean(op_ua)
print branch_mean_op_ua
set op_list = ( $&op_ua )

* supply sensitivity
dc Vsupply 1.71 1.89 0.09
let change_pct = vector(4)
foreach k 0 1 2 3
  let swept = i(vbranch$k)
  let change_pct[$k] = abs(swept[2] - swept[0])/swept[1]*100
end
let branch_vdd_change_pct = vecmax(change_pct)
print branch_vdd_change_pct
set change_pct = $&branch_vdd_change_pct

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

* final values and settling
let start_time = ramp_value*1.71/vdd_value
let after_start = time ge start_time
let final_ua = vector(4)
let end_ua = vector(4)
let outside = 0*time
foreach k 0 1 2 3
  meas tran branch{$k}_final_amps avg i(vbranch$k) from=$average_from to=$stop_time
  let current = i(vbranch$k)
  let final_ua[$k] = branch{$k}_final_amps*1e6
  let end_ua[$k] = current[length(current) - 1]*1e6
  let outside = outside + (abs(current - branch{$k}_final_amps) gt 0.05*abs(branch{$k}_final_amps))
end
let last_outside = vecmax(time*(outside gt 0)*after_start)
let late_by = last_outside - start_time
let startup_us = (late_by + abs(late_by))/2*1e6

* spread against the mean of the four
let branch_min_ua = 50
let branch_mean_ua = mean(final_ua)
* A dead core leaves four equal leakage currents, which would read as a perfect match, so the spread is set to a
* failing 100 unless the mean is above the dead-bias minimum (half of a typical branch).
if branch_mean_ua gt branch_min_ua
  let branch_spread_pct = vecmax(abs(final_ua - branch_mean_ua))/branch_mean_ua*100
else
  echo "branch spread not measured: branch_mean_ua is not above branch_min_ua"
  let branch_spread_pct = 100
end

* dead-bias checks
* operating point carried over
let op_ua = vector(4)
let index = 0
foreach value $op_list
  let op_ua[index] = $value
  let index = index + 1
end
let change_pct = $change_pct
let dead = 0
set failed = ""
set joiner = ""
foreach k 0 1 2 3
  let branch{$k}_end_ua = end_ua[$k]
  print branch{$k}_end_ua
  if abs(end_ua[$k] - op_ua[$k]) gt 0.05*op_ua[$k]
    set failed = "$failed$joiner branch{$k}_end_ua is more than 5 % away from branch{$k}_op_ua"
    set joiner = ","
    let dead = 1
  end
  if end_ua[$k] le branch_min_ua
    set failed = "$failed$joiner branch{$k}_end_ua is not above branch_min_ua"
    set joiner = ","
    let dead = 1
  end
end
if change_pct ge 5
  set failed = "$failed$joiner branch_vdd_change_pct is not under 5"
  let dead = 1
end
if dead gt 0
  echo "startup check failed:$failed"
  let startup_us = 1000
end

print branch_mean_ua branch_min_ua
print startup_us branch_spread_pct
.endc
.end

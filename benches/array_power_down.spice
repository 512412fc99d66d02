* misty-lens array supply current with channels powered down, dark
.param vdd=1.8

.include array_bench.spice
Vsupply SUPPLY 0 DC {vdd}
Vopt0 OPT0 0 DC 0
Vopt1 OPT1 0 DC 0
Vopt2 OPT2 0 DC 0
Vopt3 OPT3 0 DC 0

.csparam vdd_value={vdd}

.control
* PD levels per case, one row of four channels each
* all up, each channel down alone, each channel up alone, all down
compose pd_table values 0 0 0 0  1 0 0 0  0 1 0 0  0 0 1 0  0 0 0 1  0 1 1 1  1 0 1 1  1 1 0 1  1 1 1 0  1 1 1 1
set cases = ( up down0 down1 down2 down3 live0 live1 live2 live3 down )
let up_ma = vector(4)
let row = 0

foreach case $cases
  foreach k 0 1 2 3
    let level = pd_table[4*row + $k] * vdd_value
    alter vpd$k dc = $&level
  end
  * Each op starts from ngspice's own guess. One that fails falls back to a transient op, which the post script
  * refuses.
  op

  * Each channel hangs from its tile's VDD. In the dark at DC the detectors and the decoupling carry nothing, so
  * the rail segments carry the channels' own current.
  let tile_ma = vector(4)
  let tile_ma[0] = @r.xarray.xsupply.rvdd0[i] * 1e3
  let tile_ma[1] = (@r.xarray.xsupply.rvdd1[i] - @r.xarray.xsupply.rvdd0[i]) * 1e3
  let tile_ma[2] = (@r.xarray.xsupply.rvdd2[i] - @r.xarray.xsupply.rvdd3[i]) * 1e3
  let tile_ma[3] = @r.xarray.xsupply.rvdd3[i] * 1e3
  if row eq 0
    let up_ma = tile_ma
  end

  let change_pct = 0
  foreach k 0 1 2 3
    if pd_table[4*row + $k] eq 0
      let supply_ch{$k}_{$case}_ma = tile_ma[$k]
      print supply_ch{$k}_{$case}_ma
      let change_pct = max(change_pct, abs(tile_ma[$k] - up_ma[$k]) / up_ma[$k] * 100)
    else
      let downed_ch{$k}_{$case}_ua = tile_ma[$k] * 1e3
      print downed_ch{$k}_{$case}_ua
    end
  end
  if row gt 0 and row lt 9
    let live_change_{$case}_pct = change_pct
    print live_change_{$case}_pct
  end
  let supply_{$case}_ma = -i(vsupply) * 1e3
  print supply_{$case}_ma
  let row = row + 1
end

* every channel down
let pd_supply_ua = supply_down_ma * 1e3
print pd_supply_ua
.endc

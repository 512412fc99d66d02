* misty-lens array headroom, steering and rail drop behind the package, dark and lit
.param vdd=1.8
.param mc_mm_switch=1

.include array_bench.spice
Vsupply SUPPLY 0 DC {vdd}
Vopt0 OPT0 0 DC 0
Vopt1 OPT1 0 DC 0
Vopt2 OPT2 0 DC 0
Vopt3 OPT3 0 DC 0

.control
* dark
op
show m : vgs vds vbs vdsat id > devices_dark.txt

* 8 uA per detector on every channel
alter vopt0 dc = 99.5u
alter vopt1 dc = 99.5u
alter vopt2 dc = 99.5u
alter vopt3 dc = 99.5u
op
show m : vgs vds vbs vdsat id > devices_lit.txt

* steering, from each channel's degeneration voltages
let drop_p = v(xarray.xch0.xtia.sourcep) - v(xarray.xch0.xtia.cantail)
let drop_n = v(xarray.xch0.xtia.sourcen) - v(xarray.xch0.xtia.cantail)
let steered_ch0 = abs(drop_p - drop_n) / (drop_p + drop_n)
let drop_p = v(xarray.xch1.xtia.sourcep) - v(xarray.xch1.xtia.cantail)
let drop_n = v(xarray.xch1.xtia.sourcen) - v(xarray.xch1.xtia.cantail)
let steered_ch1 = abs(drop_p - drop_n) / (drop_p + drop_n)
let drop_p = v(xarray.xch2.xtia.sourcep) - v(xarray.xch2.xtia.cantail)
let drop_n = v(xarray.xch2.xtia.sourcen) - v(xarray.xch2.xtia.cantail)
let steered_ch2 = abs(drop_p - drop_n) / (drop_p + drop_n)
let drop_p = v(xarray.xch3.xtia.sourcep) - v(xarray.xch3.xtia.cantail)
let drop_n = v(xarray.xch3.xtia.sourcen) - v(xarray.xch3.xtia.cantail)
let steered_ch3 = abs(drop_p - drop_n) / (drop_p + drop_n)
let steered_fraction = max(max(steered_ch0, steered_ch1), max(steered_ch2, steered_ch3))
print steered_ch0 steered_ch1 steered_ch2 steered_ch3
print steered_fraction

* rails, pads to the far tiles
let vdd_drop_mv = max(v(vdd) - v(dvdd0), v(vdd) - v(dvdd3)) * 1e3
let vss_drop_mv = max(v(dvss0) - v(vss), v(dvss3) - v(vss)) * 1e3
let rail_drop_mv = max(vdd_drop_mv, vss_drop_mv)
let tile_supply_v = v(dvdd0) - v(dvss0)
print vdd_drop_mv vss_drop_mv rail_drop_mv tile_supply_v
.endc

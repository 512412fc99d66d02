* misty-lens array supply current with 8 uA per detector on every channel
.param vdd=1.8

.include array_bench.spice
Vsupply SUPPLY 0 DC {vdd}
Vopt0 OPT0 0 DC 99.5u
Vopt1 OPT1 0 DC 99.5u
Vopt2 OPT2 0 DC 99.5u
Vopt3 OPT3 0 DC 99.5u

.control
* A short transient from the operating point, so a failed op shows in the log rather than as a current.
save vsupply#branch
tran 0.1n 20n
meas tran supply_amps avg i(vsupply) from=10n to=20n
let supply_lit_ma = -supply_amps*1e3
print supply_lit_ma
.endc

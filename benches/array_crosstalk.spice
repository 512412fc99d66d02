* misty-lens array crosstalk and rail impedance, 1 MHz to 3 GHz
.param vdd=1.8

.include array_bench.spice
Vsupply SUPPLY 0 DC {vdd}
Vopt0 OPT0 0 DC 0 AC 0
Vopt1 OPT1 0 DC 0 AC 0
Vopt2 OPT2 0 DC 0 AC 0
Vopt3 OPT3 0 DC 0 AC 0

* test current across each tile's rails, off except in the impedance sweeps
Irail0 DVDD0 DVSS0 DC 0 AC 0
Irail1 DVDD1 DVSS1 DC 0 AC 0
Irail2 DVDD2 DVSS2 DC 0 AC 0
Irail3 DVDD3 DVSS3 DC 0 AC 0

.control
save out0p out0n out1p out1n out2p out2n out3p out3n dvdd0 dvss0 dvdd1 dvss1 dvdd2 dvss2 dvdd3 dvss3
set wr_singlescale
set wr_vecnames

* each channel lit in turn, every channel's output
* OPT is in watts, so the post script divides by the responsivity to refer to one detector's photocurrent.
foreach lit 0 1 2 3
  alter vopt$lit ac = 1
  ac dec 40 1MEG 3G
  let out0 = mag(v(out0p) - v(out0n))
  let out1 = mag(v(out1p) - v(out1n))
  let out2 = mag(v(out2p) - v(out2n))
  let out3 = mag(v(out3p) - v(out3n))
  wrdata crosstalk_lit{$lit}.dat out0 out1 out2 out3
  alter vopt$lit ac = 0
end

* rail impedance, 1 A across one tile at a time
foreach tile 0 1 2 3
  alter irail$tile ac = 1
  ac dec 40 1MEG 3G
  let z$tile = mag(v(dvdd$tile) - v(dvss$tile))
  wrdata rail_tile{$tile}.dat z$tile
  alter irail$tile ac = 0
end
.endc

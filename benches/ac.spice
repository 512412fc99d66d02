* misty-lens transimpedance, bandwidth and input noise
.param vdd=1.8

.include receiver_bench.spice
Vsupply VDD 0 DC {vdd}
Vopt OPT 0 DC 0 AC 1

.control
* OPT is in watts, so dividing by the responsivity refers the output to one detector's photocurrent
ac dec 40 1MEG 10G
let zt = mag(v(outp) - v(outn)) / 80.4m
set wr_singlescale
set wr_vecnames
wrdata zt.dat zt

noise v(outp, outn) vopt dec 40 1MEG 1G
setplot noise1
let in_pa_rthz = inoise_spectrum * 80.4m * 1e12
wrdata noise.dat in_pa_rthz
setplot noise2
let noise_na = inoise_total * 80.4m * 1e9
print noise_na
.endc

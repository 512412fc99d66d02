* misty-lens model: transimpedance, bandwidth, input noise and supply ripple

.include model_bench.spice
Vsupply VDD 0 DC {vdd} AC 0
Vopt OPT 0 DC 0 AC 1

.control
pre_osdi receiver.osdi
set num_threads=1

* OPT is in watts, so dividing by the responsivity refers the output to one detector's photocurrent
ac dec 40 10k 10G
let zt = mag(v(outp) - v(outn)) / 80.4m
set wr_singlescale
set wr_vecnames
wrdata zt.dat zt

noise v(outp, outn) vopt dec 40 1MEG 1G
setplot noise2
let noise_na = inoise_total * 80.4m * 1e9
print noise_na

* supply ripple, dark: 20 mV at 100 MHz over the transimpedance there
ac lin 1 100MEG 100MEG
let zt_dark = mag(v(outp) - v(outn)) / 80.4m
set zt_dark = "$&zt_dark"
alter vopt ac = 0
alter vsupply ac = 1
ac lin 1 100MEG 100MEG
let ripple_dark_ua = 20m * mag(v(outp) - v(outn)) / $zt_dark * 1e6
print ripple_dark_ua
.endc

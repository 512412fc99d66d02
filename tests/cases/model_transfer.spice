* receiver model transfer with the offset loop held still, for tests/test_model.py

.include model_card.spice
Nreceiver VDD 0 INP INN OUTP OUTN receiver
Vsupply VDD 0 DC {vdd}

* input current steps, 20 ns each, from -6 uA to 6 uA
Itest INN INP PWL(
+ 0n 0 1n -6u 20n -6u 21n -2u 40n -2u 41n -1u 60n -1u 61n -0.5u 80n -0.5u 81n -0.1u 100n -0.1u
+ 101n 0.1u 120n 0.1u 121n 0.5u 140n 0.5u 141n 1u 160n 1u 161n 2u 180n 2u 181n 6u 200n 6u )

.control
pre_osdi receiver.osdi
set num_threads=1
save outp outn
tran 1n 200n 0 10p
linearize
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat vout
.endc

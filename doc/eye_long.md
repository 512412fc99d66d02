# Long transistor eye

The CI eye judges one PRBS7 period, which is too short to show how the offset loop wanders on long runs of ones and
zeros. `make eye-long` runs the whole receiver at 1 Gb/s on PRBS15 for 6 us at tt and ss_hot, with the TIA extracted
from its layout and the other blocks from their schematics. The stimulus is the 6 uA to 10 uA PRBS15 of the eye
bench, starting 3,000 bits before the end of the pattern period, so the judged window (bits 200 to 5,999 of the
record) holds the only run of 15 ones, the run of 14 zeros right after the wrap and the stretch that moves the
baseline most (tests/test_prbs.py checks this). The 20 mV, 100 MHz ripple is on VDD. The eye is judged as in the CI
eye, at the 250 mV slice, and the loop state's wander is the peak-to-peak change of CANP - CANN over the window,
averaged over each bit and referred to the input.

## Record

Made by `make eye-long` (`signoff sim runs/eye_long.toml eye_long --corner tt,ss_hot -j 2`), TIA extracted, the
rest schematic, on the design as committed with this file.

| Corner | Eye width | Eye height | Crossing skew | Loop wander (p-p, at the input) | Supply current |
|---|---|---|---|---|---|
| tt | 0.800 UI | 601 mV | -0.026 UI | 0.84 uA | 6.56 mA |
| ss_hot | 0.785 UI | 678 mV | -0.025 UI | 0.64 uA | 6.31 mA |

Both corners meet 0.6 UI and the project's 0.03 UI on the crossing skew. The CI eye on PRBS7 at the same corners
reads 0.865 UI to 0.885 UI with a skew under 0.004 UI, so the PRBS15 record is about 0.08 UI narrower. The loop follows the long runs
(its time constant under data is 1 us to 3 us in the acquire bench), and the baseline that moves with them shifts
the crossings. The skew is the same wander seen in time.

Before the integrator's OTA was raised from a gain of about 19 to above 380, the same run at tt (TIA schematic)
read 0.800 UI with a crossing skew of -0.035 UI, which missed the 0.03 UI. Each run takes about 6 minutes of one
core.

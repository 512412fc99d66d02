# Long transistor eye

This record was made before the loss-of-signal detector was added to the receiver. The detector loads la2 with
about 3 fF a side and took 6 MHz from the bandwidth at ss_hot; the record has not been taken again.

The CI eye judges one PRBS7 period, which is too short to show how the offset loop wanders on long runs of ones and
zeros. `make eye-long` runs the whole receiver at 1 Gb/s on PRBS15 for 6 us at the four locked corners, with the
TIA extracted from its layout and the other blocks from their schematics. The stimulus is the 6 uA to 10 uA PRBS15 of
the eye bench, starting 3,000 bits before the end of the pattern period, so the judged window (bits 200 to 5,999 of
the record) holds the only run of 15 ones, the run of 14 zeros right after the wrap and the stretch that moves the
baseline most (tests/test_prbs.py checks this). The 20 mV, 100 MHz ripple is on VDD. The eye is judged as in the CI
eye, at the 250 mV slice, and the loop state's wander is the peak-to-peak change of CANP - CANN over the window,
averaged over each bit and referred to the input.

## Record

Made by `make eye-long` (`signoff sim runs/eye_long.toml eye_long --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out
build/eye_long`), TIA extracted, the rest schematic, on the design as committed with this file. The runs took 6
minutes of one core at tt and ss_hot and 9 minutes at ss_cold and ff_cold on a shared machine.

| Corner | Eye width | Eye height | Crossing skew | Loop wander (p-p, at the input) | Supply current |
|---|---|---|---|---|---|
| tt | 0.800 UI | 602 mV | -0.026 UI | 0.84 uA | 6.56 mA |
| ss_hot | 0.785 UI | 679 mV | -0.025 UI | 0.64 uA | 6.33 mA |
| ss_cold | 0.810 UI | 500 mV | -0.020 UI | 0.55 uA | 4.87 mA |
| ff_cold | 0.800 UI | 613 mV | -0.018 UI | 0.99 uA | 7.88 mA |

The same command was run again after the power-down mode was added, with the TIA's extraction merged finger by
finger (`make extraction`) as the receiver's configuration now simulates it. It gave 0.800 UI, 0.780 UI, 0.810 UI and
0.800 UI (tt, ss_hot, ss_cold, ff_cold), skews of -0.026 UI, -0.025 UI, -0.020 UI and -0.018 UI, wander of 0.84 uA,
0.64 uA, 0.55 uA and 0.99 uA, and heights within 1 mV of the table. Only ss_hot moved, by one sampling phase
(0.005 UI).

Every corner meets 0.6 UI and the project's 0.03 UI on the crossing skew. The margin on the skew is smallest at tt,
0.004 UI. The CI eye on PRBS7 reads 0.865 UI to 0.885 UI with a skew under 0.004 UI, so the PRBS15 record is about
0.08 UI narrower.

Before the integrator's OTA was raised from a gain of about 19 to above 380, the same run at tt (TIA schematic)
read 0.800 UI with a crossing skew of -0.035 UI, which missed the 0.03 UI.

## Where the skew comes from

The offset loop integrates la3's output, so it drives la3's running average to zero over its time constant under
data (0.68 us at ff_cold to 3.5 us at ss_cold in the acquire bench). la3 is limited, so its average is set by how
long it sits high, and the loop can only zero it by moving the crossings. Where the pattern has fewer ones than zeros
over the last microsecond or two, the loop shifts the offset at the TIA input until the ones are stretched and the
zeros shortened, and the rising crossings come early against the falling ones. The skew is therefore the loop
restoring la3's duty cycle on a pattern whose local density of ones differs from one half.

The judged window is zero-heavy (2,835 ones in 5,800 bits, a density of 0.4888), so its mean skew is negative. At tt
la3 and the driver sit high for 0.4951 of the window, against the 0.4888 of the data. The difference of 0.0063 is
exactly the skew of -0.026 UI times the 0.244 rising edges per bit. The same mechanism explains the acquire bench's
skew of +0.011 UI at tt once the loop has settled on PRBS7, whose density of 64/127 the loop answers by shortening
the ones (+0.016 UI expected). The PRBS7 eye bench reads nearly zero because its 300 bits are short against the loop.

The evidence, with the source of each figure:

| Test | Result | Source |
|---|---|---|
| Skew of 500-bit segments of the `make eye-long` records against the mean loop state of each segment | correlation 0.997 to 0.999 at every corner, 0.16 UI to 0.23 UI of skew per uA of loop state | extracted |
| The same segments, tt | from +0.028 UI (bits 2,700 to 3,199, density 0.458, around the wrap) to -0.077 UI (bits 4,200 to 4,699) | extracted |
| Segment skew against the data's running disparity, at the time constant that fits best | correlation 0.988 (1 us, ff_cold), 0.998 (2 us, tt), 0.998 (3 us, ss_hot), 0.991 (3 us, ss_cold), skew within 0.003 UI of zero where the disparity is zero | extracted |
| The eye-long deck at tt with 10 nF from CANP and from CANN to ground, which freezes the loop at its operating point | 0.885 UI, skew +0.0004 UI, every segment within 0.005 UI, wander 0.01 uA (the same deck without the capacitors gives the `make eye-long` figures to the last digit) | extracted |
| la3's limited levels, DC sweep of the model bench's block deck (fit of misty_lens/characterisation.py) | +813.26 mV and -813.14 mV at tt, and within 0.13 mV of each other at every corner; ±807.03 mV at tt inside the receiver with the loop open | schematic |
| The model of model/receiver.va, whose limiter is a symmetric tanh and whose loop integrates it, on the same bits (`signoff sim signoff/misty_lens.toml model_compare --corner tt,ss_hot,ss_cold,ff_cold --samples 0`) | -0.022 UI (tt), -0.022 UI (ss_hot), -0.019 UI (ss_cold), -0.015 UI (ff_cold), 83 % to 98 % of the transistors' skew | model |
| Synthetic PRBS15 records over the same window, through misty_lens/eye.py | zero skew reads 0.0000 UI, a rising delay of 0.02 UI reads +0.0200 UI, a 20 mV offset on a 2 V/UI edge reads -0.0200 UI | measurement |

The segment split, the frozen loop and the level sweep were one-off runs through `signoff sim` at the corners named,
and their scripts are not kept in the tree. They were made on the design before the bias level shift and the
integrator's reference moved for the corner grid (doc/crossed_corners.md). The eye-long records of that design
agree with the table above within 0.0004 UI of skew, 0.02 uA of wander and 2 mV of height, at the same widths.

Freezing the loop takes the skew away and gives back the PRBS7 eye width, so the loop is the cause and the rest of
the chain adds nothing measurable. The limited levels match to 0.02 %, so an asymmetry of la3 is not what the loop
nulls. The measurement reads known skews on the same bits exactly, so the window's content does not bias it.

The figure depends on the stretch judged. A window with as many ones as zeros over the loop's time constant would
read near zero, and the local skew reaches -0.077 UI inside this one. Any change to the integrator or its crossover
moves the figure, so it must be checked with this run as well as the acquire bench.

# Input range

At 1 Gb/s the receiver keeps its PRBS7 eye open to 0.6 UI at the 250 mV slice from the specified 8 uA up to 16 uA of
average photocurrent per detector, and down to 1.35 uA peak-to-peak on 8 uA, at every locked corner with the eye
bench's 20 mV of supply ripple. The average is limited by the cancellation pair, which runs out of half-tail current
to steer (first at ss_cold), and the peak-to-peak by the ripple that the upper detector's 60 fF couples in from VDD.
Without the ripple, the 250 mV slice against the transimpedance allows 0.41 uA (ff_cold), and neither peak-to-peak
figure carries device noise.

Every figure on this page comes from `make input-range` on the design as committed with this file, with the TIA
extracted from its layout (capacitance only) and the bias, limiter, driver and integrator from their schematics with
estimated wire loads. The input noise comes from the ac bench in the same run.

## Bench

The input range bench (benches/input_range.spice, run through runs/input_range.toml, which includes
signoff/misty_lens.toml and adds this bench alone) is the eye bench with its light set by deck parameters.
benches/stimulus/prbs7_1g_unit.spice, written by misty_lens/input_range.py, holds the eye bench's PRBS7 with levels of
-1 and +1 and the lead bit at 0. A controlled source scales it by half of swing_ua and adds average_ua, so the
detector models see the same 100 ps edges, and the operating point sits at the run's average as in the eye bench.
ripple_mv sets the 100 MHz ripple on VDD, 20 mV unless a sweep turns it off. At 8 uA and 4 uA the bench gives the eye
bench's own figures (`signoff sim signoff/misty_lens.toml eye --corner tt,ss_hot --samples 0`) to five digits: 0.885
UI and 601.92 mV at tt, 0.865 UI and 678.21 mV at ss_hot.

The eye bench's analysis runs first and unchanged, and misty_lens/eye.py judges it exactly as in the eye bench: the
last 127 of 300 bits, the positive correlation for the latency, and a void run on a transient operating point or on
more than 0.02 uA of loop drift across the window. A void run counts as a closed eye and is listed with its reason.
After the transient the deck takes, at the run's average light, the detector bias, the cancellation pair's steered
share (from its degeneration voltages, as in the offset bench), the device table for the headroom check of
misty_lens/headroom.py, the transimpedance at 20 MHz and the 20 mV ripple referred to the input, and then the detector
bias once more in the dark.

There are three sweeps at each corner. The average rises from 8 uA with 4 uA peak-to-peak, the peak-to-peak falls from
4 uA on 8 uA, and the third sweep repeats the second with the ripple off. After the coarse points,
misty_lens/input_range.py places fine points between each corner's last open run and its first closed one, no further
apart than 4.5 % of the open value, and its table step fails if any limit is left wider than 5 %. A limit is the last
open run before the first closed one, counted outwards from the eye bench's light. The whole target runs 137 eye runs
and four ac runs in 31 to 41 minutes of two cores on a shared machine:

```
make input-range
# which runs
signoff sim runs/input_range.toml input_range -j 2 --corner tt,ss_hot,ss_cold,ff_cold --at average_ua=8,12,16,18,20,22,24,28,32 --out build/input_range/average
signoff sim runs/input_range.toml input_range -j 2 --corner tt,ss_hot,ss_cold,ff_cold --at swing_ua=4,3,2,1.7,1.4,1.2,1,0.7 --out build/input_range/swing
signoff sim runs/input_range.toml input_range -j 2 --corner tt,ss_hot,ss_cold,ff_cold --at swing_ua=4,1,0.6,0.45,0.35,0.3,0.25,0.18 --at ripple_mv=0 --out build/input_range/quiet
# then, per corner and sweep, the points of python3 -m misty_lens.input_range refine build/input_range SWEEP CORNER
signoff sim signoff/misty_lens.toml ac --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/input_range/ac
python3 -m misty_lens.input_range table build/input_range --corners tt,ss_hot,ss_cold,ff_cold
```

## Limits

Made by `make input-range`, TIA extracted, the rest schematic.

| Corner | Largest average (uA) | First closed above (uA) | Smallest peak-to-peak (uA) | First closed below (uA) | Smallest peak-to-peak, no ripple (uA) | First closed below (uA) |
|---|---|---|---|---|---|---|
| tt | 22 | 22.667 | 1.2 | 1.15 | 0.287 | 0.275 |
| ss_hot | 20.667 | 21.333 | 1.35 | 1.3 | 0.275 | 0.263 |
| ss_cold | 16 | 16.667 | 1.2 | 1.15 | 0.24 | 0.23 |
| ff_cold | 27 | 28 | 1.25 | 1.2 | 0.41 | 0.39 |

The largest average is 16 uA (ss_cold), the smallest peak-to-peak is 1.35 uA (ss_hot), and without the ripple it is
0.41 uA (ff_cold).

### Average

The cancellation pair takes the average photocurrent out of the TIA inputs by steering its tail. It sinks the
half-tail plus the average at INP and the half-tail minus the average at INN, so its steered share grows in proportion
to the average, and 8 uA over the share at 8 uA gives the half-tail: 21.9 uA at tt, 20.6 uA at ss_hot, 16.0 uA at
ss_cold and 26.6 uA at ff_cold (average sweep below). Every corner's largest average lies within one fine step of its
half-tail, where the share reads 0.99 or 1.00. Up to there the eye hardly moves (0.865 UI to 0.895 UI), because the
loop removes the whole average. Beyond it the pair carries its whole tail on one side, the rest of the average flows
through RF as an offset, and the integrator drives its output to the rail (the integrator's OUTP within 10 mV of VDD).
The first run above each limit is void, with the loop state still drifting (0.04 uA to 17 uA across the window), and
further up the output no longer crosses zero.

On the way, the integrator's output PMOS on OUTP leaves saturation. As the average rises it becomes the device with
the smallest VDS - VDSAT of the receiver (its VSD is VDD minus the integrator's OUTP in the table), and its margin
falls under the 0.1 V of the project's headroom rule between 12 uA and 16 uA at ss_hot, 12 uA and 16 uA at ss_cold, 16
uA and 18 uA at tt and 22 uA and 24 uA at ff_cold. At tt, ss_hot and ff_cold it turns negative before the pair runs
out, with the eye still open, because the loop only needs gain enough to hold its state, which the drift rule checks.
The headroom rule itself applies to the dark and 8 uA operating points alone.

### Peak-to-peak

Made by `make input-range` (input noise from its ac runs), TIA extracted, the rest schematic. The transimpedance, the
slice and the ripple are taken at 8 uA, the noise in the dark.

| Corner | Transimpedance at 20 MHz (kOhm) | 250 mV slice at the input (uA) | 20 mV ripple at the input (uA peak) | Input noise (nA rms) | Smallest peak-to-peak (uA) | Smallest peak-to-peak, no ripple (uA) |
|---|---|---|---|---|---|---|
| tt | 1292 | 0.194 | 0.363 | 73.8 | 1.2 | 0.287 |
| ss_hot | 1519 | 0.165 | 0.363 | 83.6 | 1.35 | 0.275 |
| ss_cold | 1577 | 0.159 | 0.363 | 66.7 | 1.2 | 0.24 |
| ff_cold | 812 | 0.308 | 0.363 | 73.3 | 1.25 | 0.41 |

The 250 mV slice seen at the input is 250 mV over the small-signal transimpedance, 0.16 uA to 0.31 uA. Without ripple
the smallest peak-to-peak is 1.3 to 1.7 times that, because the eye must clear the slice for 0.6 UI of each bit and
the edges of a 0.7 GHz to 1 GHz chain take the rest. The lowest transimpedance, 812 kOhm at ff_cold, gives the worst
figure.

With the eye bench's 20 mV at 100 MHz, the smallest peak-to-peak rises to 1.2 uA to 1.35 uA. The ripple reaches the
input through the upper detector's 60 fF to VDD: 2 pi times 100 MHz times 60 fF times 20 mV is 0.75 uA into INP, half
of it differential, and the bench reads 0.363 uA peak at every corner. Those 0.73 uA peak-to-peak close the eye on
their own at 0.7 uA of light, where the eye height is between -6 mV and 7 mV at all four corners. The receiver can't
tell this current from light, so only a quieter VDD at the detector would lower this limit.

The transient has no device noise, because ngspice devices are silent in transient, so both peak-to-peak limits are
noise-free. The ac bench's .noise gives 66.7 nA to 83.6 nA rms at the input, 83.6 nA at ss_hot. At the ripple-free
limit of 0.275 uA at ss_hot, half of the peak-to-peak is only 1.6 times that rms, so a real receiver there would be
limited by noise rather than by the slice. At 1.35 uA with the ripple it is 8 times the rms.

## Detector bias

Made by `make input-range`, operating points of the input range bench, TIA extracted, the rest schematic. "Upper" is
VDD - V(INP) across the detector from VDD, "lower" is V(INN) across the detector to ground. The largest average is the
corner's limit in the table above.

| Corner | Upper, dark (V) | Upper, 8 uA (V) | Upper, largest average (V) | Lower, dark (V) | Lower, 8 uA (V) | Lower, largest average (V) |
|---|---|---|---|---|---|---|
| tt | 0.525 | 0.525 | 0.527 | 1.275 | 1.275 | 1.273 |
| ss_hot | 0.494 | 0.495 | 0.497 | 1.216 | 1.215 | 1.213 |
| ss_cold | 0.518 | 0.518 | 0.519 | 1.192 | 1.192 | 1.191 |
| ff_cold | 0.544 | 0.544 | 0.547 | 1.346 | 1.346 | 1.343 |

The TIA holds both inputs near 0.7 of VDD, so the upper detector gets about 0.3 of VDD (0.494 V to 0.547 V) and the
lower one 0.7 of VDD (1.191 V to 1.346 V). Light moves neither by more than 2 mV, because the offset loop takes the
average out at the inputs, so RF carries no DC. The bench's detectors are fixed current sources with a fixed 60 fF. A
real MSM detector's responsivity and capacitance depend on its bias, so the two detectors of a real pair, at about 0.5
V and 1.25 V, would differ in both, which the bench does not show.

## Every run

Made by `make input-range`, TIA extracted, the rest schematic. Width and height are those of the eye bench's
judgement, and a void run has no eye.

### Average, 4 uA peak-to-peak

The steered share, the smallest VDS - VDSAT of the receiver and the integrator's OUTP are taken at the run's operating
point.

| Corner | Average (uA) | Peak-to-peak (uA) | Eye width (UI) | Steered share | Smallest VDS - VDSAT (V) | Integrator OUTP (V) | Eye |
|---|---|---|---|---|---|---|---|
| tt | 8 | 4 | 0.885 | 0.37 | 0.184 | 1.414 | open |
| tt | 12 | 4 | 0.885 | 0.55 | 0.184 | 1.468 | open |
| tt | 16 | 4 | 0.885 | 0.73 | 0.132 | 1.526 | open |
| tt | 18 | 4 | 0.885 | 0.82 | 0.099 | 1.557 | open |
| tt | 20 | 4 | 0.885 | 0.91 | 0.060 | 1.594 | open |
| tt | 22 | 4 | 0.880 | 1.00 | -0.033 | 1.676 | open |
| tt | 22.667 | 4 | void | 1.00 | -0.622 | 1.793 | closed (void: the loop state drifts 0.4550 uA across the window, more than 0.02 uA) |
| tt | 23.333 | 4 | void | 1.00 | -0.643 | 1.793 | closed (void: the loop state drifts 8.2601 uA across the window, more than 0.02 uA) |
| tt | 24 | 4 | void | 1.00 | -0.643 | 1.793 | closed (void: the loop state drifts 23.8801 uA across the window, more than 0.02 uA) |
| tt | 28 | 4 | void | 1.00 | -0.643 | 1.793 | closed (void: the record does not cross zero in its window) |
| tt | 32 | 4 | void | 1.00 | -0.643 | 1.793 | closed (void: the record does not cross zero in its window) |
| ss_hot | 8 | 4 | 0.865 | 0.39 | 0.131 | 1.369 | open |
| ss_hot | 12 | 4 | 0.865 | 0.58 | 0.123 | 1.433 | open |
| ss_hot | 16 | 4 | 0.865 | 0.77 | 0.051 | 1.501 | open |
| ss_hot | 18 | 4 | 0.865 | 0.87 | 0.010 | 1.538 | open |
| ss_hot | 20 | 4 | 0.865 | 0.96 | -0.045 | 1.585 | open |
| ss_hot | 20.667 | 4 | 0.860 | 0.99 | -0.084 | 1.616 | open |
| ss_hot | 21.333 | 4 | void | 1.00 | -0.609 | 1.702 | closed (void: the loop state drifts 0.2555 uA across the window, more than 0.02 uA) |
| ss_hot | 22 | 4 | void | 1.00 | -0.622 | 1.702 | closed (void: the loop state drifts 45.0413 uA across the window, more than 0.02 uA) |
| ss_hot | 24 | 4 | void | 1.00 | -0.622 | 1.702 | closed (void: the record does not cross zero in its window) |
| ss_hot | 28 | 4 | void | 1.00 | -0.622 | 1.702 | closed (void: the record does not cross zero in its window) |
| ss_hot | 32 | 4 | void | 1.00 | -0.622 | 1.702 | closed (void: the record does not cross zero in its window) |
| ss_cold | 8 | 4 | 0.870 | 0.50 | 0.191 | 1.364 | open |
| ss_cold | 12 | 4 | 0.870 | 0.75 | 0.168 | 1.430 | open |
| ss_cold | 16 | 4 | 0.865 | 0.99 | 0.048 | 1.544 | open |
| ss_cold | 16.667 | 4 | void | 1.00 | -0.516 | 1.704 | closed (void: the loop state drifts 0.0439 uA across the window, more than 0.02 uA) |
| ss_cold | 17.333 | 4 | void | 1.00 | -0.615 | 1.705 | closed (void: the loop state drifts 1.2266 uA across the window, more than 0.02 uA) |
| ss_cold | 18 | 4 | void | 1.00 | -0.622 | 1.705 | closed (void: the loop state drifts 5.6613 uA across the window, more than 0.02 uA) |
| ss_cold | 20 | 4 | void | 1.00 | -0.624 | 1.705 | closed (void: the record does not cross zero in its window) |
| ss_cold | 22 | 4 | void | 1.00 | -0.624 | 1.705 | closed (void: the record does not cross zero in its window) |
| ss_cold | 24 | 4 | void | 1.00 | -0.624 | 1.705 | closed (void: the record does not cross zero in its window) |
| ss_cold | 28 | 4 | void | 1.00 | -0.624 | 1.705 | closed (void: the record does not cross zero in its window) |
| ss_cold | 32 | 4 | void | 1.00 | -0.624 | 1.705 | closed (void: the record does not cross zero in its window) |
| ff_cold | 8 | 4 | 0.890 | 0.30 | 0.144 | 1.463 | open |
| ff_cold | 12 | 4 | 0.890 | 0.45 | 0.144 | 1.507 | open |
| ff_cold | 16 | 4 | 0.890 | 0.60 | 0.144 | 1.553 | open |
| ff_cold | 18 | 4 | 0.890 | 0.68 | 0.144 | 1.577 | open |
| ff_cold | 20 | 4 | 0.890 | 0.75 | 0.136 | 1.602 | open |
| ff_cold | 22 | 4 | 0.895 | 0.83 | 0.108 | 1.628 | open |
| ff_cold | 24 | 4 | 0.895 | 0.90 | 0.076 | 1.658 | open |
| ff_cold | 25 | 4 | 0.895 | 0.94 | 0.057 | 1.677 | open |
| ff_cold | 26 | 4 | 0.895 | 0.97 | 0.030 | 1.701 | open |
| ff_cold | 27 | 4 | 0.885 | 1.00 | -0.169 | 1.840 | open |
| ff_cold | 28 | 4 | void | 1.00 | -0.646 | 1.882 | closed (void: the loop state drifts 10.8921 uA across the window, more than 0.02 uA) |
| ff_cold | 32 | 4 | void | 1.00 | -0.647 | 1.882 | closed (void: the record does not cross zero in its window) |

### Peak-to-peak, 8 uA average

| Corner | Average (uA) | Peak-to-peak (uA) | Eye width (UI) | Eye height (mV) | Eye |
|---|---|---|---|---|---|
| tt | 8 | 4 | 0.885 | 603 | open |
| tt | 8 | 3 | 0.855 | 602 | open |
| tt | 8 | 2 | 0.785 | 598 | open |
| tt | 8 | 1.7 | 0.745 | 594 | open |
| tt | 8 | 1.4 | 0.685 | 570 | open |
| tt | 8 | 1.2 | 0.610 | 497 | open |
| tt | 8 | 1.15 | 0.590 | 465 | closed |
| tt | 8 | 1.1 | 0.560 | 429 | closed |
| tt | 8 | 1.05 | 0.520 | 387 | closed |
| tt | 8 | 1 | 0.470 | 341 | closed |
| tt | 8 | 0.7 | 0.000 | 7 | closed |
| ss_hot | 8 | 4 | 0.865 | 680 | open |
| ss_hot | 8 | 3 | 0.830 | 680 | open |
| ss_hot | 8 | 2 | 0.750 | 673 | open |
| ss_hot | 8 | 1.7 | 0.700 | 668 | open |
| ss_hot | 8 | 1.4 | 0.625 | 643 | open |
| ss_hot | 8 | 1.35 | 0.605 | 632 | open |
| ss_hot | 8 | 1.3 | 0.590 | 616 | closed |
| ss_hot | 8 | 1.25 | 0.570 | 595 | closed |
| ss_hot | 8 | 1.2 | 0.545 | 567 | closed |
| ss_hot | 8 | 1 | 0.395 | 391 | closed |
| ss_hot | 8 | 0.7 | 0.000 | -6 | closed |
| ss_cold | 8 | 4 | 0.870 | 501 | open |
| ss_cold | 8 | 3 | 0.840 | 501 | open |
| ss_cold | 8 | 2 | 0.780 | 500 | open |
| ss_cold | 8 | 1.7 | 0.740 | 497 | open |
| ss_cold | 8 | 1.4 | 0.675 | 493 | open |
| ss_cold | 8 | 1.2 | 0.605 | 474 | open |
| ss_cold | 8 | 1.15 | 0.585 | 461 | closed |
| ss_cold | 8 | 1.1 | 0.555 | 440 | closed |
| ss_cold | 8 | 1.05 | 0.520 | 411 | closed |
| ss_cold | 8 | 1 | 0.475 | 372 | closed |
| ss_cold | 8 | 0.7 | 0.000 | -5 | closed |
| ff_cold | 8 | 4 | 0.890 | 616 | open |
| ff_cold | 8 | 3 | 0.860 | 613 | open |
| ff_cold | 8 | 2 | 0.795 | 602 | open |
| ff_cold | 8 | 1.7 | 0.750 | 568 | open |
| ff_cold | 8 | 1.4 | 0.685 | 466 | open |
| ff_cold | 8 | 1.35 | 0.665 | 441 | open |
| ff_cold | 8 | 1.3 | 0.645 | 415 | open |
| ff_cold | 8 | 1.25 | 0.620 | 386 | open |
| ff_cold | 8 | 1.2 | 0.595 | 356 | closed |
| ff_cold | 8 | 1 | 0.000 | 224 | closed |
| ff_cold | 8 | 0.7 | 0.000 | 5 | closed |

### Peak-to-peak, 8 uA average, no supply ripple

| Corner | Average (uA) | Peak-to-peak (uA) | Eye width (UI) | Eye height (mV) | Eye |
|---|---|---|---|---|---|
| tt | 8 | 4 | 0.945 | 607 | open |
| tt | 8 | 1 | 0.880 | 597 | open |
| tt | 8 | 0.6 | 0.825 | 538 | open |
| tt | 8 | 0.45 | 0.770 | 454 | open |
| tt | 8 | 0.35 | 0.700 | 374 | open |
| tt | 8 | 0.3 | 0.640 | 327 | open |
| tt | 8 | 0.287 | 0.620 | 315 | open |
| tt | 8 | 0.275 | 0.595 | 303 | closed |
| tt | 8 | 0.263 | 0.565 | 291 | closed |
| tt | 8 | 0.25 | 0.535 | 278 | closed |
| tt | 8 | 0.18 | 0.000 | 204 | closed |
| ss_hot | 8 | 4 | 0.940 | 684 | open |
| ss_hot | 8 | 1 | 0.880 | 672 | open |
| ss_hot | 8 | 0.6 | 0.820 | 617 | open |
| ss_hot | 8 | 0.45 | 0.765 | 532 | open |
| ss_hot | 8 | 0.35 | 0.695 | 444 | open |
| ss_hot | 8 | 0.3 | 0.645 | 391 | open |
| ss_hot | 8 | 0.287 | 0.625 | 376 | open |
| ss_hot | 8 | 0.275 | 0.605 | 362 | open |
| ss_hot | 8 | 0.263 | 0.580 | 348 | closed |
| ss_hot | 8 | 0.25 | 0.555 | 333 | closed |
| ss_hot | 8 | 0.18 | 0.000 | 245 | closed |
| ss_cold | 8 | 4 | 0.935 | 505 | open |
| ss_cold | 8 | 1 | 0.885 | 501 | open |
| ss_cold | 8 | 0.6 | 0.835 | 492 | open |
| ss_cold | 8 | 0.45 | 0.795 | 465 | open |
| ss_cold | 8 | 0.35 | 0.735 | 415 | open |
| ss_cold | 8 | 0.3 | 0.690 | 376 | open |
| ss_cold | 8 | 0.25 | 0.620 | 328 | open |
| ss_cold | 8 | 0.24 | 0.600 | 318 | open |
| ss_cold | 8 | 0.23 | 0.575 | 307 | closed |
| ss_cold | 8 | 0.22 | 0.550 | 296 | closed |
| ss_cold | 8 | 0.21 | 0.515 | 284 | closed |
| ss_cold | 8 | 0.2 | 0.470 | 273 | closed |
| ss_cold | 8 | 0.19 | 0.415 | 261 | closed |
| ss_cold | 8 | 0.18 | 0.000 | 248 | closed |
| ff_cold | 8 | 4 | 0.940 | 620 | open |
| ff_cold | 8 | 1 | 0.850 | 562 | open |
| ff_cold | 8 | 0.6 | 0.760 | 400 | open |
| ff_cold | 8 | 0.45 | 0.660 | 311 | open |
| ff_cold | 8 | 0.43 | 0.635 | 298 | open |
| ff_cold | 8 | 0.41 | 0.605 | 285 | open |
| ff_cold | 8 | 0.39 | 0.565 | 272 | closed |
| ff_cold | 8 | 0.37 | 0.505 | 259 | closed |
| ff_cold | 8 | 0.35 | 0.000 | 246 | closed |
| ff_cold | 8 | 0.3 | 0.000 | 212 | closed |
| ff_cold | 8 | 0.25 | 0.000 | 178 | closed |
| ff_cold | 8 | 0.18 | 0.000 | 129 | closed |

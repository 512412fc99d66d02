# Crossed corners

The locked corners pair slow transistors with high poly at 1.71 V and fast transistors with low poly at 1.89 V. The
specification's ranges also allow the other pairings, so every short bench of the receiver was run once at eight
crossings outside CI: slow transistors at the high supply and cold, fast transistors at the low supply and hot, sf
and fs at both temperatures (at 1.71 V, where the stacks have the least room), low poly and MIM against slow
transistors, and high poly and MIM against fast ones. Passives are typical where the column does not name them.

The table comes from `make crossed-corners` (`signoff sim runs/crossed.toml ac stability supply startup eye offset`
at the eight corners of runs/crossed.toml), with the TIA extracted from its layout and the other blocks from their
schematics, on the design as committed with this file. Rows with 20 samples show the worst sample. The project's own
rows count here as well as the specification's.

| Figure | Limit | ss 1.89 V 0 C | ff 1.71 V 100 C | sf 1.71 V 100 C | sf 1.71 V 0 C | fs 1.71 V 100 C | fs 1.71 V 0 C | ss 1.71 V 100 C, low R and C | ff 1.89 V 0 C, high R and C |
|---|---|---|---|---|---|---|---|---|---|
| Eye width, UI | >= 0.6 | 0.885 | 0.855 | 0.865 | 0.885 | 0.865 | 0.885 | 0.865 | 0.875 |
| Eye width, 20 samples, UI | >= 0.6 | 0.880 | 0.850 | 0.860 | 0.880 | 0.860 | 0.880 | 0.855 | 0.865 |
| Crossing skew, UI | within 0.03 | +0.0005 | +0.0015 | +0.0004 | +0.0009 | +0.0002 | +0.0009 | -0.0013 | +0.0027 |
| Transimpedance, dBOhm | >= 78 | 122.8 | 117.5 | 120.3 | 121.1 | 120.7 | 121.6 | 118.9 | 120.6 |
| Bandwidth, MHz | >= 600 | 925 | 689 | 712 | 901 | 699 | 934 | 683 | 853 |
| Noise, nA | <= 250 | 69.1 | 86.6 | 85.6 | 68.4 | 87.0 | 70.0 | 91.3 | 67.3 |
| Supply ripple, uA | <= 1 | 0.363 | 0.363 | 0.363 | 0.363 | 0.364 | 0.363 | 0.365 | 0.363 |
| Residual offset, 20 samples, uA | <= 0.3 | 0.0091 | 0.0165 | 0.0118 | 0.0110 | 0.0115 | 0.0106 | 0.0130 | 0.0124 |
| Supply current, mA | <= 13 | 6.16 | 7.72 | 7.72 | 5.88 | 7.84 | 5.98 | 10.09 | 4.94 |
| TIA margin, deg | >= 45 | 64.4 | 81.0 | 76.7 | 68.3 | 77.4 | 65.9 | 80.9 | 69.0 |
| TIA CM margin, deg | >= 45 | 85.9 | 92.5 | 92.2 | 88.3 | 95.2 | 88.0 | 103.2 | 84.8 |
| Offset loop margin, deg | >= 45 | 80.9 | 85.5 | 83.7 | 82.7 | 83.2 | 82.3 | 83.0 | 84.4 |
| Bias start-up, us | <= 10 | 0.70 | 0.88 | 0.89 | 0.81 | 0.92 | 0.84 | 0.85 | 0.65 |
| Headroom, 20 samples, V | >= 0.1 | 0.199 | **0.099 missed** | **0.090 missed** | 0.128 | **0.075 missed** | 0.182 | **0.008 missed** | **0.091 missed** |
| Steered fraction | <= 0.8 | 0.45 | 0.35 | 0.35 | 0.45 | 0.35 | 0.46 | 0.28 | 0.54 |
| OTA gain, 20 samples | >= 200 | 433 | 406 | 464 | 409 | 335 | 400 | 456 | 434 |
| Loop crossover, MHz | 0.2 to 1 | 0.93 | 0.44 | 0.63 | 0.74 | 0.65 | 0.77 | 0.91 | 0.45 |
| Zt(20 MHz) - Zt(2 MHz), dB | within 1 | +0.17 | -0.23 | -0.17 | -0.08 | -0.18 | -0.06 | +0.57 | -0.49 |

## What failed

Only the headroom rule fails, at five crossings. Everything else, the eye on 20 mismatch samples included, holds
with margin.

- **ss, 1.71 V, 100 C with low poly and MIM: 0.008 V.** The constant-gm bias makes each tail current inversely
  proportional to the square of the poly resistance, so with low poly and slow transistors every tail carries 1.65
  times its typical current (the supply current is 10.1 mA against 6.5 mA at tt). VDSAT of the tails rises to
  0.29 V and the loads drop more. The first runs also failed the start-up row there, because the bias mirror's
  current moved 5.8 % between 1.71 V and 1.89 V, and the driver's tail sat at 0.01 V over VDSAT. The bias mirror and
  the driver pair were widened, which mends both (start-up 0.85 us, and the driver is no longer the tightest
  device). The TIA's cancellation tail is then the tightest device. Closing this crossing needs a bias whose current
  does not follow 1/R squared, which the constant-gm plan rules out, so it stays listed in signoff/pending.
- **fs at 1.71 V and 100 C: 0.075 V**, on the cancellation tail. Slow NMOS raise the cancellation pair's VGS while
  the fast PMOS hold the inputs at 0.7 of VDD.
- **ff at 1.71 V and 100 C: 0.099 V, sf at 1.71 V and 100 C: 0.090 V, ff at 1.89 V and 0 C with high poly: 0.091 V**,
  on the TIA's input pair and cascodes, whose gates sit on VDD. The stack from the outputs to the tail has about
  0.72 V for two devices with VDSAT of 0.2 V and 0.27 V.

Three attempts on the TIA's stack are recorded in doc/design_notes.md (cascodes lvt at 36 um, lvt at 18 um with
wider loads and input sources, lvt at 24 um), and the 18 um cascodes gave the best spread. The failing crossings
stand in signoff/pending under crossed_headroom_low_poly and crossed_headroom_hot. The locked corners keep 0.12 V or
more.

## Passing crossings worth a note

- The offset loop's crossover spans 0.44 MHz (ff, 1.71 V, 100 C) to 0.93 MHz (ss, 1.89 V, 0 C). Before the
  degeneration of the cancellation pair went to 8.3 kohm, the latter crossing read 1.08 MHz, above the 1 MHz of the
  project's row.
- The lowest bandwidth of any crossing is 683 MHz (ss with low poly), against 600 MHz.
- The integrator's OTA gains 335 at fs and 100 C, its lowest, against 200.

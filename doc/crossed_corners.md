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
| Eye width, UI | >= 0.6 | 0.885 | 0.855 | 0.865 | 0.885 | 0.865 | 0.885 | 0.860 | 0.875 |
| Eye width, 20 samples, UI | >= 0.6 | 0.880 | 0.850 | 0.860 | 0.880 | 0.860 | 0.880 | 0.850 | 0.870 |
| Crossing skew, UI | within 0.03 | +0.0005 | +0.0015 | +0.0004 | +0.0009 | +0.0002 | +0.0009 | -0.0013 | +0.0027 |
| Transimpedance, dBOhm | >= 78 | 122.8 | 117.5 | 120.3 | 121.1 | 120.8 | 121.7 | 119.0 | 120.6 |
| Bandwidth, MHz | >= 600 | 925 | 687 | 710 | 901 | 694 | 934 | 666 | 853 |
| Noise, nA | <= 250 | 69.0 | 86.6 | 85.6 | 68.4 | 87.1 | 70.0 | 91.6 | 67.2 |
| Supply ripple, uA | <= 1 | 0.363 | 0.363 | 0.363 | 0.363 | 0.364 | 0.363 | 0.365 | 0.363 |
| Residual offset, 20 samples, uA | <= 0.3 | 0.0091 | 0.0165 | 0.0118 | 0.0110 | 0.0115 | 0.0106 | 0.0128 | 0.0124 |
| Supply current, mA | <= 13 | 6.16 | 7.76 | 7.75 | 5.89 | 7.90 | 5.99 | 10.26 | 4.94 |
| TIA margin, deg | >= 45 | 64.4 | 81.2 | 76.8 | 68.3 | 77.7 | 65.9 | 82.0 | 69.0 |
| TIA CM margin, deg | >= 45 | 85.9 | 92.5 | 92.2 | 88.3 | 95.3 | 87.9 | 103.5 | 84.8 |
| Offset loop margin, deg | >= 45 | 80.9 | 85.5 | 83.7 | 82.7 | 83.2 | 82.3 | 83.0 | 84.4 |
| Bias start-up, us | <= 10 | 0.70 | 0.89 | 0.89 | 0.80 | 0.93 | 0.83 | 0.89 | 0.64 |
| Headroom, 20 samples, V | >= 0.1 | 0.199 | **0.096 missed** | **0.090 missed** | 0.128 | **0.050 missed** | 0.176 | **-0.018 missed** | **0.091 missed** |
| Steered fraction | <= 0.8 | 0.45 | 0.35 | 0.35 | 0.46 | 0.36 | 0.46 | 0.28 | 0.54 |
| OTA gain, 20 samples | >= 200 | 437 | 420 | 476 | 414 | 348 | 407 | 474 | 438 |
| Loop crossover, MHz | 0.2 to 1 | 0.93 | 0.44 | 0.63 | 0.74 | 0.65 | 0.77 | 0.92 | 0.45 |
| Zt(20 MHz) - Zt(2 MHz), dB | within 1 | +0.17 | -0.23 | -0.17 | -0.08 | -0.17 | -0.06 | +0.58 | -0.49 |

## What failed

Only the headroom rule fails, at five crossings. Everything else, the eye on 20 mismatch samples included, holds
with margin. The integrator's reference went from 3/4 to 0.73 of VDD for the start-up crossing of the whole grid
(below), which took about 25 mV more from the cancellation tail at the two crossings where it is the tightest device.

- **ss, 1.71 V, 100 C with low poly and MIM: -0.018 V (0.008 V before the reference moved).** The constant-gm bias makes each tail current inversely
  proportional to the square of the poly resistance, so with low poly and slow transistors every tail carries 1.65
  times its typical current (the supply current is 10.3 mA against 6.6 mA at tt). VDSAT of the tails rises to
  0.29 V and the loads drop more. The first runs also failed the start-up row there, because the bias mirror's
  current moved 5.8 % between 1.71 V and 1.89 V, and the driver's tail sat at 0.01 V over VDSAT. The bias mirror and
  the driver pair were widened, which mends both (start-up 0.85 us, and the driver is no longer the tightest
  device). The TIA's cancellation tail is then the tightest device, and here it now sits just inside triode (its VDS
  0.27 V against a VDSAT of 0.29 V), while the eye stays at 0.85 UI over 20 samples. Closing this crossing needs a
  bias whose current does not follow 1/R squared, which the constant-gm plan rules out, so it stays listed in
  signoff/pending.
- **fs at 1.71 V and 100 C: 0.050 V (0.075 V before the reference moved)**, on the cancellation tail. Slow NMOS raise the cancellation pair's VGS while
  the fast PMOS hold the inputs at 0.7 of VDD.
- **ff at 1.71 V and 100 C: 0.096 V, sf at 1.71 V and 100 C: 0.090 V, ff at 1.89 V and 0 C with high poly: 0.091 V**,
  on the TIA's input pair and cascodes, whose gates sit on VDD. The stack from the outputs to the tail has about
  0.72 V for two devices with VDSAT of 0.2 V and 0.27 V.

Three attempts on the TIA's stack are recorded in doc/design_notes.md (cascodes lvt at 36 um, lvt at 18 um with
wider loads and input sources, lvt at 24 um), and the 18 um cascodes gave the best spread. The failing crossings
stand in signoff/pending under crossed_headroom_low_poly and crossed_headroom_hot. The locked corners keep 0.108 V or
more (ss_hot, cancellation tail).

## Passing crossings worth a note

- The offset loop's crossover spans 0.44 MHz (ff, 1.71 V, 100 C) to 0.93 MHz (ss, 1.89 V, 0 C). Before the
  degeneration of the cancellation pair went to 8.3 kohm, the latter crossing read 1.08 MHz, above the 1 MHz of the
  project's row. The whole grid below finds crossings with low poly and MIM that still miss it.
- The lowest bandwidth of any of these crossings is 666 MHz (ss with low poly), against 600 MHz.
- The integrator's OTA gains 348 at fs and 100 C, its lowest, against 200.

## The whole grid

The short benches ac, stability and startup also ran over the whole grid of the specification's ranges: the five
process corners, each with low, typical and high poly and MIM, at 1.71 V and 1.89 V and at 0 C and 100 C, which
makes 60 crossings. runs/grid.toml holds the fifteen process and passive corners, and `make corner-grid` sweeps
supply and temperature over them:

```
signoff sim runs/grid.toml ac stability startup -j 3 --out build/grid --at vdd=1.71,1.89 --at temp=0,100 \
    --corner tt_rc_typ,tt_rc_low,tt_rc_high,ss_rc_typ,ss_rc_low,ss_rc_high,ff_rc_typ,ff_rc_low,ff_rc_high,sf_rc_typ,sf_rc_low,sf_rc_high,fs_rc_typ,fs_rc_low,fs_rc_high
```

It takes about 6 minutes of three cores. Every figure in this section is from the TIA extracted from its layout and
the other blocks from their schematics. The startup bench runs its 1 us and 1 ms ramps at each crossing, and the
worse of the two is given. All ten rows of these benches count here, the specification's and the project's.

### Worst figures

Made by `make corner-grid` on the design as committed with this file.

| Row | Limit | Worst | Crossing |
|---|---|---|---|
| transimpedance, dBOhm | >= 78 | 115.1 | ff, low, 1.71 V, 100 C |
| bandwidth, MHz | >= 600 | 614 | fs, low, 1.71 V, 100 C |
| noise and noise_stretch, nA | <= 250, stretch <= 150 | 92.3 | fs, low, 1.71 V, 100 C |
| zt_low_frequency, dB | -1 to 1 | **+1.223 missed** | ss, low, 1.89 V, 0 C |
| (lowest) | | -0.611 | fs, high, 1.71 V, 0 C |
| tia_phase_margin, deg | >= 45 | 63.1 | ss, high, 1.89 V, 0 C |
| tia_cm_phase_margin, deg | >= 45 | 84.3 | fs, high, 1.89 V, 0 C |
| loop_phase_margin, deg | >= 45 | 80.8 | ss, high, 1.89 V, 0 C |
| loop_crossover, MHz | 0.2 to 1 | **1.208 missed** | ss, low, 1.89 V, 0 C |
| (lowest) | | 0.352 | ff, high, 1.71 V, 100 C |
| bias_startup, us | <= 10 | 0.93 | fs, typical, 1.71 V, 100 C |

The crossover misses at seven crossings and the Zt drop at two of them, all with low poly and MIM. The first run of
the grid also failed the start-up row at fs with low poly and MIM at 100 C, which the change described below mends.

### Every crossing

One row a crossing, from the same run. Zt is the lowest transimpedance from 2 MHz to 200 MHz, Zt drop is Zt(20 MHz)
minus Zt(2 MHz), and the margins are those of the TIA's differential loop, its common-mode loop and the offset loop
(the worse of the offset loop and the integrator's common-mode loop, dark and lit). Start-up is the worse of the two
ramps. Misses are in bold.

| Process | Poly and MIM | VDD, V | Temp, C | Zt, dBOhm | BW, MHz | Noise, nA | Zt drop, dB | TIA PM, deg | TIA CM PM, deg | Loop PM, deg | Loop fc, MHz | Start-up, us |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | typical | 1.71 | 0 | 121.4 | 919 | 69.1 | -0.061 | 66.9 | 87.8 | 82.5 | 0.754 | 0.78 |
| tt | typical | 1.71 | 100 | 120.6 | 717 | 86.3 | -0.163 | 76.2 | 93.1 | 83.5 | 0.643 | 0.89 |
| tt | typical | 1.89 | 0 | 122.1 | 936 | 69.2 | +0.022 | 66.1 | 85.8 | 82.1 | 0.809 | 0.68 |
| tt | typical | 1.89 | 100 | 121.4 | 759 | 86.1 | -0.103 | 73.7 | 89.4 | 83.0 | 0.698 | 0.86 |
| tt | low | 1.71 | 0 | 119.5 | 979 | 72.8 | +0.754 | 69.3 | 90.2 | 82.7 | 0.984 | 0.79 |
| tt | low | 1.71 | 100 | 118.1 | 664 | 91.2 | +0.379 | 84.0 | 98.7 | 83.9 | 0.792 | 0.87 |
| tt | low | 1.89 | 0 | 120.2 | 1002 | 72.9 | +0.901 | 68.3 | 87.4 | 82.3 | **1.054** | 0.71 |
| tt | low | 1.89 | 100 | 119.1 | 735 | 90.6 | +0.525 | 79.8 | 93.1 | 83.4 | 0.880 | 0.87 |
| tt | high | 1.71 | 0 | 122.8 | 849 | 66.8 | -0.580 | 65.5 | 86.5 | 82.5 | 0.591 | 0.77 |
| tt | high | 1.71 | 100 | 122.1 | 699 | 83.5 | -0.561 | 72.6 | 90.1 | 83.3 | 0.512 | 0.88 |
| tt | high | 1.89 | 0 | 123.5 | 862 | 66.8 | -0.545 | 64.9 | 84.8 | 82.0 | 0.635 | 0.65 |
| tt | high | 1.89 | 100 | 122.9 | 725 | 83.4 | -0.544 | 70.9 | 87.4 | 82.9 | 0.552 | 0.84 |
| ss | typical | 1.71 | 0 | 122.2 | 910 | 69.0 | +0.055 | 65.2 | 88.8 | 81.4 | 0.871 | 0.84 |
| ss | typical | 1.71 | 100 | 121.7 | 725 | 86.4 | -0.076 | 73.6 | 95.2 | 82.3 | 0.761 | 0.91 |
| ss | typical | 1.89 | 0 | 122.8 | 925 | 69.0 | +0.168 | 64.4 | 85.9 | 80.9 | 0.933 | 0.70 |
| ss | typical | 1.89 | 100 | 122.5 | 765 | 86.1 | +0.017 | 71.2 | 89.7 | 81.8 | 0.826 | 0.86 |
| ss | low | 1.71 | 0 | 120.2 | 965 | 72.7 | **+1.041** | 67.6 | 92.0 | 81.7 | **1.130** | 0.84 |
| ss | low | 1.71 | 100 | 119.0 | 666 | 91.6 | +0.584 | 82.0 | 103.5 | 83.0 | 0.922 | 0.89 |
| ss | low | 1.89 | 0 | 120.7 | 986 | 72.8 | **+1.223** | 66.7 | 87.8 | 81.2 | **1.208** | 0.72 |
| ss | low | 1.89 | 100 | 120.1 | 736 | 90.9 | +0.795 | 77.7 | 94.2 | 82.3 | **1.031** | 0.87 |
| ss | high | 1.71 | 0 | 123.6 | 842 | 66.7 | -0.589 | 63.8 | 87.1 | 81.3 | 0.684 | 0.83 |
| ss | high | 1.71 | 100 | 123.3 | 708 | 83.6 | -0.587 | 70.0 | 91.1 | 82.1 | 0.609 | 0.90 |
| ss | high | 1.89 | 0 | 124.3 | 855 | 66.6 | -0.534 | 63.1 | 84.8 | 80.8 | 0.735 | 0.67 |
| ss | high | 1.89 | 100 | 124.0 | 734 | 83.4 | -0.553 | 68.2 | 87.4 | 81.6 | 0.657 | 0.84 |
| ff | typical | 1.71 | 0 | 118.6 | 918 | 69.5 | -0.194 | 70.8 | 87.5 | 84.7 | 0.529 | 0.76 |
| ff | typical | 1.71 | 100 | 117.5 | 687 | 86.6 | -0.229 | 81.2 | 92.5 | 85.5 | 0.441 | 0.89 |
| ff | typical | 1.89 | 0 | 119.3 | 931 | 69.6 | -0.157 | 70.2 | 85.8 | 84.4 | 0.572 | 0.68 |
| ff | typical | 1.89 | 100 | 118.4 | 726 | 86.4 | -0.207 | 78.8 | 89.6 | 85.1 | 0.482 | 0.88 |
| ff | low | 1.71 | 0 | 116.8 | 986 | 73.1 | +0.298 | 73.1 | 89.4 | 84.8 | 0.694 | 0.77 |
| ff | low | 1.71 | 100 | 115.1 | 642 | 91.4 | +0.095 | 88.5 | 96.8 | 85.7 | 0.548 | 0.88 |
| ff | low | 1.89 | 0 | 117.5 | 1007 | 73.3 | +0.381 | 72.2 | 87.3 | 84.5 | 0.749 | 0.71 |
| ff | low | 1.89 | 100 | 116.2 | 712 | 90.9 | +0.162 | 84.5 | 92.9 | 85.3 | 0.610 | 0.89 |
| ff | high | 1.71 | 0 | 119.9 | 844 | 67.2 | -0.499 | 69.4 | 86.3 | 84.7 | 0.414 | 0.74 |
| ff | high | 1.71 | 100 | 119.0 | 670 | 83.9 | -0.457 | 77.7 | 90.1 | 85.4 | 0.351 | 0.88 |
| ff | high | 1.89 | 0 | 120.6 | 853 | 67.2 | -0.492 | 69.0 | 84.8 | 84.4 | 0.447 | 0.64 |
| ff | high | 1.89 | 100 | 119.8 | 692 | 83.8 | -0.460 | 76.2 | 87.7 | 85.0 | 0.381 | 0.86 |
| sf | typical | 1.71 | 0 | 121.1 | 901 | 68.4 | -0.081 | 68.3 | 88.3 | 82.7 | 0.737 | 0.80 |
| sf | typical | 1.71 | 100 | 120.3 | 710 | 85.6 | -0.171 | 76.8 | 92.2 | 83.7 | 0.628 | 0.89 |
| sf | typical | 1.89 | 0 | 121.8 | 908 | 68.4 | -0.004 | 67.9 | 86.5 | 82.3 | 0.790 | 0.69 |
| sf | typical | 1.89 | 100 | 121.1 | 734 | 85.5 | -0.121 | 75.3 | 89.2 | 83.2 | 0.678 | 0.85 |
| sf | low | 1.71 | 0 | 119.3 | 967 | 72.0 | +0.674 | 70.5 | 90.3 | 82.9 | 0.962 | 0.80 |
| sf | low | 1.71 | 100 | 117.9 | 677 | 90.4 | +0.343 | 83.5 | 96.9 | 84.0 | 0.782 | 0.88 |
| sf | low | 1.89 | 0 | 119.9 | 980 | 72.0 | +0.809 | 69.8 | 88.0 | 82.5 | **1.030** | 0.71 |
| sf | low | 1.89 | 100 | 118.8 | 732 | 89.9 | +0.462 | 80.3 | 92.4 | 83.6 | 0.859 | 0.86 |
| sf | high | 1.71 | 0 | 122.5 | 829 | 66.1 | -0.564 | 67.0 | 87.2 | 82.7 | 0.577 | 0.80 |
| sf | high | 1.71 | 100 | 121.8 | 683 | 83.0 | -0.540 | 73.8 | 89.8 | 83.5 | 0.499 | 0.89 |
| sf | high | 1.89 | 0 | 123.2 | 835 | 66.1 | -0.532 | 66.8 | 85.5 | 82.3 | 0.621 | 0.67 |
| sf | high | 1.89 | 100 | 122.5 | 694 | 82.9 | -0.527 | 73.1 | 87.4 | 83.1 | 0.537 | 0.84 |
| fs | typical | 1.71 | 0 | 121.7 | 934 | 70.0 | -0.056 | 65.9 | 87.9 | 82.3 | 0.769 | 0.83 |
| fs | typical | 1.71 | 100 | 120.8 | 694 | 87.1 | -0.174 | 77.7 | 95.3 | 83.2 | 0.655 | 0.93 |
| fs | typical | 1.89 | 0 | 122.3 | 955 | 70.0 | +0.035 | 64.8 | 85.4 | 81.9 | 0.825 | 0.72 |
| fs | typical | 1.89 | 100 | 121.7 | 755 | 86.8 | -0.100 | 73.9 | 90.5 | 82.7 | 0.717 | 0.91 |
| fs | low | 1.71 | 0 | 119.7 | 982 | 73.7 | +0.832 | 68.7 | 90.9 | 82.5 | **1.001** | 0.84 |
| fs | low | 1.71 | 100 | 118.1 | 614 | 92.3 | +0.381 | 87.0 | 102.0 | 83.8 | 0.787 | 0.90 |
| fs | low | 1.89 | 0 | 120.4 | 1011 | 73.8 | +0.995 | 67.2 | 87.2 | 82.1 | **1.073** | 0.76 |
| fs | low | 1.89 | 100 | 119.3 | 700 | 91.6 | +0.566 | 81.5 | 94.9 | 83.2 | 0.893 | 0.92 |
| fs | high | 1.71 | 0 | 123.0 | 864 | 67.5 | -0.611 | 64.4 | 86.3 | 82.3 | 0.603 | 0.82 |
| fs | high | 1.71 | 100 | 122.4 | 692 | 84.2 | -0.599 | 73.1 | 91.6 | 83.0 | 0.527 | 0.93 |
| fs | high | 1.89 | 0 | 123.7 | 882 | 67.6 | -0.574 | 63.5 | 84.3 | 81.8 | 0.648 | 0.67 |
| fs | high | 1.89 | 100 | 123.2 | 734 | 84.0 | -0.578 | 70.3 | 88.1 | 82.5 | 0.571 | 0.88 |

### What failed

**Offset loop crossover above 1 MHz at seven crossings with low poly and MIM, and Zt drop above 1 dB at two of
them.** The loop's gain runs through the integrator's 1.4 Mohm arms against its 5 pF capacitors, so its crossover
follows 1/RC of the passives. Low poly and MIM raise it by about 30 % over typical (tt at 1.71 V and 0 C reads
0.98 MHz against 0.75 MHz), slow transistors add about 15 %, the cold about 18 % and the high supply about 7 %. The
worst crossing, ss with low passives at 1.89 V and 0 C, reads 1.21 MHz, and there the loop's high-pass corner takes
1.22 dB more off the transimpedance at 2 MHz than at 20 MHz. Over the grid the crossover spans a ratio of 3.4
(0.35 MHz to 1.21 MHz), which would fit inside the row's ratio of 5, but the grid's top sits 1.76 times above ss_cold.
These crossings stay in signoff/pending.

**bias_startup printed as 1000 us at fs with low poly and MIM at 100 C, at both supplies and on both ramps, before
the change.** The bias did start, but the startup bench voids its figure when the bias current moves 5 % or more
between 1.71 V and 1.89 V, and here it moved 5.6 %. At 100 C with low poly the core carries about 39 uA, and the
cascode's gate sat on the level shift of XR2, about 0.56 V above the NMOS diode, which with slow NMOS is at 0.83 V.
At 1.71 V the PMOS mirror's XM4 was then left with 0.32 V of VSD against a VDSAT of 0.26 V, so it delivered 2 % less
than its diode and the core current dropped with the supply. The same column was close elsewhere (4.6 % at ss and
4.2 % at tt with low poly at 100 C).

### Start-up: the change

| Cell | Device | Before | Now |
|---|---|---|---|
| bias | XR2, level shift | L = 70 | L = 60 |
| offset_integrator | XR11, top unit of the reference | 80 kohm | 88 kohm, reference 0.73 of VDD in place of 3/4 |

The shorter level shift gives XM4 0.12 V over VDSAT at fs with low passives at 1.71 V and 100 C, and the bias
current there moves 3.9 % over the supply (2.9 % with L = 50, which costs more bandwidth). The reference comes with
it. The bias change raises the current at 1.71 V by about 2 % on the low-poly column at 100 C, and with the old
reference the offset loop with light then failed the stability bench's sign check at ss and fs with low passives at
1.71 V and 100 C. Its return ratio at 1 Hz read 5.8e5 at -141 deg (with L = 50), where the design before read 1.0e5
at -7 deg, so a pole of the opened loop had moved through the origin. The loop was close to that edge already,
because with 8 uA steered the integrator's outputs sit 0.185 V apart (1.365 V and 1.180 V). XR2 at L = 65 alone
failed the same way at fs. The knob that moved the edge was the integrator's output common mode. A reference of 0.77
or 0.79 of VDD spread the failure to tt with low passives, 0.741 still failed at fs, and 0.736 and 0.732 passed at all
five low-poly crossings at 1.71 V and 100 C.

Checks, all with the TIA extracted and the rest schematic:

| Run | Before the change | With the change (committed) |
|---|---|---|
| this grid, every row | 3 rows missed at 9 crossings | crossover and Zt drop missed at 7 crossings, every other row met |
| bias_startup over the grid, us | 1000 at fs, low, 100 C | 0.93 at worst (fs, typical, 1.71 V, 100 C) |
| bandwidth over the grid, MHz | 639 (fs, low, 1.71 V, 100 C) | 614 (same crossing) |
| ac, stability, startup at tt, ss_hot, ss_cold, ff_cold | every row met | every row met, figures within 1 MHz, 0.1 deg and 0.01 us |
| eye at tt and ss_hot, no samples, UI | 0.885 and 0.865 | 0.885 and 0.865 |
| offset bench at the four corners, 20 samples: stacked_headroom, V | 0.124 (ff_cold), 0.127 at ss_hot | 0.108 (ss_hot, cancellation tail) |
| the same run: steered_fraction, ota_dc_gain, residual offset | 0.561, 387, 0.0163 uA | 0.563, 392, 0.0163 uA |
| eye at ss and fs with low passives, 1.71 V, 100 C, no samples, UI | 0.865 and 0.85, loop drift 0.009 uA | 0.86 and 0.85, loop drift 0.009 uA |
| acquire and power-up at ss_cold, us | 3.40 and 3.93, time constant 3.51 us, skew -0.0095 UI | 3.40 and 3.93, time constant 3.51 us, skew -0.0096 UI (sign-off run) |

The price is the cancellation tail's headroom at ss_hot, which follows the reference, and 25 MHz of bandwidth at fs
with low passives at 1.71 V and 100 C, where the TIA is short of headroom already (see the first part of this
document). The checks were `signoff sim signoff/misty_lens.toml ac stability startup --corner
tt,ss_hot,ss_cold,ff_cold`, `signoff sim signoff/misty_lens.toml eye --corner tt,ss_hot --samples 0`, `signoff sim
signoff/misty_lens.toml offset --corner tt,ss_hot,ss_cold,ff_cold`, `signoff sim signoff/misty_lens.toml acquire
powerup --corner ss_cold` and `signoff sim runs/grid.toml eye --corner ss_rc_low,fs_rc_low --at vdd=1.71 --at
temp=100 --samples 0`, on both designs. The sign-off run of the committed design repeats the locked-corner rows.

### Loop crossover: not mended

Two attempts slowed the whole loop with longer arms. Both close the grid, and both void the acquire bench at
ss_cold, whose 12.2 us record must hold two loop time constants after the fitted part begins.

| Attempt | Grid crossover, MHz | Grid Zt drop, dB | Acquire at ss_cold | Power-up at ss_cold, us |
|---|---|---|---|---|
| 1.4 Mohm arms (committed, before the start-up change) | 0.35 to **1.21** | -0.61 to **+1.23** | 3.40 us, time constant 3.51 us | 3.93 |
| 1.8 Mohm arms | 0.27 to 0.94 | -0.57 to +0.67 | **void**, time constant 4.3 us too long for the record | 4.77 |
| 1.7 Mohm arms | 0.29 to 0.99 | -0.44 to +0.77 | **void**, time constant 4.13 us too long for the record | |

The 1.8 Mohm attempt was run on the whole grid (with the start-up change at L = 50) and on the four locked corners
of ac, stability, startup and offset, which all held. The 1.7 Mohm attempt was run on the twenty crossings of tt, ss,
sf and fs with low passives and ff with high passives. Under data the loop's time constant at ss_cold scales inversely
with its crossover there (3.51 us at 0.68 MHz, 4.13 us at about 0.56 MHz, 4.3 us at 0.53 MHz). A crossover of at most
1 MHz at the grid's top needs at most 0.57 MHz at ss_cold and so a time constant of about 4.1 us, while 4.13 us is
already too long for the record. Any uniform slowing of the loop (arms or capacitors) leaves no value that meets
both. Closing these crossings needs less spread between ss with low and ss with high passives, so they stay open,
with the committed design's 1.21 MHz and +1.22 dB (ss, low, 1.89 V, 0 C) as the best figures that keep the acquire
bench whole.

### A reading worth a note

Before the stability bench folded its margins, the integrator's common-mode loop read 452 deg to 456 deg at 1.71 V
and 100 C with low passives. Opened at its break, that loop has a lightly damped pole pair near 55 kHz (|T| above
200), and at these crossings ngspice's continuous phase took the upper path around it, so the margin read 360 deg
above the 92 deg to 96 deg that the same loop reads at the neighbouring crossings. The offset loop's row takes the
smaller of the two loops, so it held, but a slipped turn could have hidden a failing margin. The bench now folds
every margin into -180 deg to 180 deg, and the grid above reads 94 deg to 99 deg there. The eye runs at two of those
crossings show both loops settled in transient.

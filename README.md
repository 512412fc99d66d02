# misty-lens

misty-lens is a fully differential optical receiver front end for SKY130, delivered as a hard macro for the
short-reach optical port of an accelerator die. Two identical MSM detectors sit under one fiber. One hangs from VDD
and pushes its photocurrent into INP, the other pulls the same current out of INN to ground, so a balanced
shunt-feedback TIA sees a true differential signal and needs no dummy input. A three-stage limiting amplifier and a
CML driver bring the data to full swing into 100 fF per side. An offset-cancellation loop integrates the limiter
output and steers a degenerated current pair at the TIA inputs, which removes the average photocurrent and the offset
of the chain. A constant-gm beta multiplier biases every tail, so gm tracks the poly load resistors over corners.
A pin PD powers the receiver down to its leakage, and an output LOS flags light that carries too little data, with
an optional squelch of the outputs. A four-channel array of the same channel at a fiber ribbon's
250 um pitch shares one bias core, powers each channel down on its own pin, and is signed off in a configuration of
its own, with its package, rails and crosstalk.

```
        VDD
       [PD1]  INP  +---------+   +-----+   +-----+   +-----+   +-----+  OUTP
         +-------->|         |-->|     |-->|     |-->|     |-->|     |------>
                   |   tia   |   | la1 |   | la2 |   | la3 |   | cml |  OUTN
         +-------->|         |-->|     |-->|     |-->|     |-->|     |------>
       [PD2]  INN  +----^----+   +-----+   +--+--+   +--+--+   +--^--+
        VSS              | CANP, CANN         |         | SENSP,   | SQ
                         |                    +-> los_detector <-+--+--- SQUELCH
                         |                        (LOS)     |
                         +------ offset_integrator <--------+
   bias (beta multiplier and start-up) drives NBIAS into every tail
```

## Results

Every figure below is the worst over the four locked corners (tt; ss_hot and ss_cold at 1.71 V, 100 C and 0 C with
high poly and MIM; ff_cold at 1.89 V, 0 C with low poly and MIM). All come from one `signoff run
signoff/misty_lens.toml` of `make check` on a clean clone of the design as committed. The source column says what
was simulated. "Extracted" is the TIA from its extracted layout (capacitance only, parallel fingers merged by `make
extraction`) with the bias, limiter, driver and integrator from their schematics and estimated wire loads. "Model" is the Verilog-A model of model/receiver.va on the
parameters that the model bench took from those blocks at the same corner. The TIA's own rows come from `signoff run
signoff/tia.toml` in the same run. Rows marked "project" are our own checks from the design review and are not in
the customer's table. doc/datasheet.md gives every row with its minimum, typical and maximum. The run is the
clean-clone CI run described under "Getting started".

| Figure | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| Eye width, 1 Gb/s PRBS7, 250 mV slice, with supply ripple | at least 0.6 UI | 0.865 UI | ss_hot | eye | extracted |
| Eye width at tt alone | at least 0.6 UI | 0.880 UI | tt | eye | extracted |
| Transimpedance, 2 MHz to 200 MHz, loop closed | at least 78 dBOhm | 117.5 dBOhm | ff_cold | ac | extracted |
| Upper -3 dB bandwidth | at least 600 MHz | 700 MHz | ss_hot | ac | extracted |
| Input noise, 1 MHz to 1 GHz, from .noise | at most 250 nA | 83.6 nA | ss_hot | ac | extracted |
| Supply ripple (20 mV at 100 MHz) referred to the input, worse of dark and lit | at most 1 uA | 0.364 uA | ff_cold | supply | extracted |
| Residual input offset, dark, 20 samples a corner | at most 0.3 uA | 0.015 uA | ff_cold | offset | extracted |
| Open-loop offset spread (reported) | none | 0.365 uA sigma | ff_cold | offset | extracted |
| Supply current | at most 13 mA | 7.33 mA | tt | eye | extracted |
| TIA differential phase margin | at least 45 deg | 63.8 deg | ss_cold | stability | extracted |
| TIA common-mode phase margin | at least 45 deg | 86.7 deg | ss_cold | stability | extracted |
| Offset loop phase margin (lower of the loop and the integrator's common-mode loop) | at least 45 deg | 81.2 deg | ss_cold | stability | extracted |
| Bias start-up after VDD reaches 1.71 V, 1 us and 1 ms ramps | at most 10 us | 0.90 us | ss_hot, 1 us | startup | extracted |
| TIA transimpedance at its own outputs, extracted, loaded by la1 | at least 78 dBOhm | 80.7 dBOhm | ff_cold | tia_ac (tia.toml) | extracted |
| Eye height at 1.25 Gb/s (stretch) | at least 150 mV | 505 mV | ss_cold | eye_1g25 | extracted |
| Noise (stretch) | at most 150 nA | 83.6 nA | ss_hot | ac | extracted |
| Eye width on 20 mismatch samples at ss_hot (project) | at least 0.6 UI | 0.855 UI | sample 1 | eye | extracted |
| Rising minus falling crossing (project) | within 0.03 UI | 0.002 UI | ss_cold | eye | extracted |
| Power-up, VDD reaching 1.71 V to an open eye in every later window (project) | at most 10 us | 3.94 us | ss_cold | powerup | extracted |
| Acquisition, light on to an open eye in every later window (project) | at most 10 us | 3.42 us | ss_cold | acquire | extracted |
| Crossing skew of the last 1,000 bits after acquisition (project) | within 0.03 UI | 0.011 UI | tt | acquire | extracted |
| Loop state after a 1 ms ramp, against its operating point (project) | at most 0.02 uA | 1.6e-6 uA | ss_hot | slow_ramp | extracted |
| Offset loop time constant under data (project, reported) | none | 0.68 us to 3.50 us | ff_cold, ss_cold | acquire | extracted |
| Smallest VDS minus VDSAT, every conducting device but the flag's comparators and logic, dark and lit, 20 samples (project) | at least 0.1 V | 0.108 V | ss_cold | offset | extracted |
| Integrator OTA DC gain, lit, 20 samples (project) | at least 200 | 391 | ss_cold | offset | extracted |
| Steered share of the cancellation half-tail at 8 uA (project) | at most 0.8 | 0.54 | ss_cold | offset | extracted |
| Offset loop crossover, small signal (project) | 0.2 MHz to 1 MHz | 0.61 to 0.76 MHz | ss_hot, tt | stability | extracted |
| Zt at 20 MHz minus Zt at 2 MHz (project) | within 1 dB | -0.60 dB | ss_cold | ac | extracted |
| Model bandwidth against the transistors' at the same corner | at most 10 % | 0.13 % | tt | model | model |
| Eye width, 1 Gb/s PRBS15, one whole period after settling, with supply ripple | at least 0.6 UI | 0.795 UI | ss_hot | model | model |
| Baseline wander at the limiter input, PRBS15 (reported) | none | 5.5 mV | ff_cold | model | model |
| Supply current with PD high, dark, SQUELCH low and high (project) | at most 2 uA | 0.0083 uA | tt | power_down | extracted |
| Supply current with PD high at every corner, leakage alone (project) | at most 0.2 uA | 0.059 uA | ss_hot | power_down | extracted |
| OUTP - OUTN with PD high (project) | within 10 mV | 0 mV | every corner | power_down | extracted |
| Wake-up, PD falling to an open eye in every later window, light, data and ripple on (project) | at most 10 us | 5.22 us | ss_cold | wake | extracted |
| VDD minus LOS with PD high, SQUELCH low and high (project) | at most 50 mV | 0.00002 mV | ss_hot | power_down | extracted |
| Loss of signal: assert and de-assert times, squelch, levels and hysteresis (project) | see "Loss of signal and squelch" | the levels miss on some samples | | los_step, los_levels | extracted |
| Dark steering of the offset loop, 20 samples (project, reported) | none | -0.60 uA to 0.92 uA | | offset | extracted |
| Drop across a power-down switch that is on, 20 samples (project, reported) | none | 11.3 mV | | offset | extracted |
| Model eye on the bits of the transistor eye-long run (project, stretch) | at least 0.6 UI | 0.790 UI | ss_hot | model_compare | model |
| Model acquisition after the acquire bench's light step (project, stretch) | at most 10 us | 3.66 us | ss_cold | model_compare | model |
| INP against INN and OUTP against OUTN capacitance, extracted TIA (project) | within 1 % | 0.31 %, 0.19 % | | tia_caps (tia.toml) | extracted |

The open-loop offset spread reads 0.26 uA to 0.37 uA sigma on the merged extraction, where Magic's finger-by-finger
netlist gave 0.20 uA to 0.28 uA. The kit draws one mismatch sample per transistor instance, scaled by 1/sqrt(W L) of
that instance, so a merged transistor has the same sigma as its fingers together, but with a sixth of the instances
the 20 fixed seeds draw other values, and 20 samples estimate a sigma only to about 16 %. The residual offset, which
the loop sets, stays at 0.015 uA or less.

The transient eye has no device noise, because ngspice devices are silent in transient. The noise figure comes from
.noise alone, and at 84 nA rms it is a third of the 250 nA that the 250 mV slice maps to at the input.

![Eye at ss_hot](doc/eye_ss_hot.png) ![Transimpedance](doc/transimpedance.png)

Runs outside CI are recorded with the command that made them, failures too. doc/eye_long.md holds the PRBS15
transistor eye across the pattern's wrap at the four locked corners (`make eye-long`: 0.785 UI at ss_hot and
-0.026 UI of skew at tt, TIA extracted, recorded before the loss-of-signal flag loaded la2), and shows that the skew is the offset loop following the local density of
ones. doc/input_range.md holds the light over which the eye stays open (`make input-range`: up to 16 uA of average and
down to 1.35 uA peak-to-peak per detector, worst corner) and the detectors' DC bias.
doc/crossed_corners.md holds every short bench at eight crossings of the specification's ranges (`make
crossed-corners`), where the headroom rule misses at five of them, and the ac, stability and startup benches over
the whole grid of 60 crossings (`make corner-grid`), where the offset loop's crossover reaches 1.21 MHz against the
project's 1 MHz with low poly and MIM at 0 C. Those misses stand in signoff/pending.

## The drawn TIA

The TIA with its cancellation pair is drawn by layout/tia.tcl, one Magic script that places the kit's device
generators and wires them by hand (`make layout` writes build/layout/tia.gds). The input pair is common-centroid
(ABBA in two rows, with dummy strips) inside a guard ring, the cascodes and the PMOS loads are interdigitated with
dummies, and the feedback, sense and degeneration resistors are pairs between dummies on the cell's axis. The lower
half is the upper half mirrored with each P/N pair swapped, so INP and INN enter from the detector edge (left) and
OUTP and OUTN leave for the limiter (right) as mirror images. The cell is 104 um by 103 um, larger than the 60 um by
40 um of the first floorplan, mostly for the ten-unit reference string and the two MIM capacitors beside the core.
The string hangs from its power-down switch (pfet_01v8, two 4 um fingers in a well tied to VDD), drawn below its
west end inside the old outline, and the switch's gate is the port PD, on metal 4 at the detector edge.
signoff/tia.toml holds it to zero DRC errors in KLayout's and Magic's rules, an LVS match, and the locked TIA row on
its extraction, and plants the fault resistor_length (one feedback resistor drawn 10 % long), which LVS must catch.
The extraction names nets after the schematic, so the offset bench still reads the cancellation pair's SOURCEP,
SOURCEN and CANTAIL, which are labelled in the layout.

Magic writes each finger of a transistor as an instance of its own, 153 transistors for the TIA's 20, and ngspice
spends its time in the transistor models, so every bench ran about three times as slowly on the extraction as on
the schematic. `make extraction` therefore takes Magic's extraction (`signoff extract`) and merges the fingers that
share their four nets, model and length into one instance with their widths, finger counts and junction geometry
added, and drops the dummies whose four terminals sit on one net, as LVS does (misty_lens/extraction.py). Every
wiring capacitance stays as Magic wrote it. misty_lens.toml and array.toml simulate that netlist (`extracted` in
their TIA cell), while tia.toml judges Magic's own. On the eye bench at tt the merged netlist gave 0.880 UI, 602.5 mV
and the same supply current in 20 s of one core, against 0.885 UI, 602.5 mV in 60 s for Magic's.

![TIA layout](doc/tia_layout.png)

## Power-down

PD is a 1.8 V CMOS input, high for power-down. It holds the bias core's PMOS gate at VDD and its NMOS gate, the
start-up's kick node and NBIAS at VSS, and it switches the start-up's pull-up off, because a pull-up left on would
drive the kick node against its clamp. A series PMOS at the top of each reference string (the TIA's common-mode
reference and the integrator's) opens, because the two strings together draw about 10 uA. Every tail then carries
nothing and the driver's 200 ohm loads pull OUTP and OUTN to VDD, so the outputs sit together and show no data.
What is left is leakage.

| Mode | PD | Supply current | Outputs |
|---|---|---|---|
| Active | low | 7.33 mA at tt | CML data |
| Power-down | high | leakage, 0.0083 uA at tt and at most 0.059 uA at any corner | both at VDD, LOS high |

When PD falls the start-up restarts the core, and the offset loop acquires the average light from an empty
integrator, whose differential state decays through its common-mode sense resistors while the receiver is down.
The wake bench runs with the light, the PRBS7 data and the supply ripple on throughout and judges the eye as the
power-up bench does: the time from PD falling until every later 127-bit window is open to 0.6 UI. It is longest at
ss_cold, where the loop is slowest.

![Wake-up from power-down](doc/wake.png)

The series switches conduct in triode with about 2 mV across them. The headroom judge tells them from starved
devices by their voltages alone (the gate within 50 mV of the far rail, counted from the body's rail, and at most
50 mV across the device) and reports their largest drop apart from the margins (switch_drop). The integrator's
switch is 8 um wide, under 1 kohm at ss_hot, because its drop lowers the cancellation pair's gates and the
cancellation tail has the least headroom there.

Every bench of a specification row, and the model bench, holds PD low.

## Loss of signal and squelch

LOS is a 1.8 V CMOS output, high while the light carries too little data to be received. It reads the data's
amplitude at la2, after the offset loop has removed the average, because the loop's steering carries the whole
chain's offset as well as the light (the offset bench reports it as dark_steering, on every sample) and no threshold
on the average survives that spread.

| Pin | Direction | Function |
|---|---|---|
| LOS | output | high: amplitude too low, loop unsettled, or PD high |
| SQUELCH | input | high: OUTP is held below OUTN while LOS is high |

circuits/los_detector.spice holds the flag. A small pre-amplifier (lvt pair, gain near 1.9, about 3 fF on each of
la2's outputs) drives a source-coupled pair in weak inversion, whose common source follows the larger of its two
gates, so it rectifies linearly once the two differ by about 70 mV. A 150 ns RC averages it (DETO). A replica of the
pre-amplifier (four copies in parallel) and of the rectifier gets a DC input from a string of res_high_po units and
gives the comparator its reference (REFF), so the threshold is a DC level at la2 whatever the rectifier's curve. The
string carries NBIAS / RX, copied across RX by an OTA, because NBIAS holds 0.80 V to 0.82 V over the corners while
VDD moves by 10 %. The comparator's own output picks the string's tap: 80 mV at la2 while the amplitude is good, 107 mV
while it is not, so the de-assert level is 4/3 of the assert level. A window comparator on a 300 ns average of la3's
output holds LOS high while the loop slews (light on, wake, an average beyond the steering range), because the loop's
error clips la2 then. LOS falls only after its conditions have held for 0.6 us to 0.9 us and rises at once. DETO to
DETI and la3's average to the window's inputs are break pins of receiver_core, tied in the receiver.

With SQUELCH and LOS both high the driver's pair tail is switched off at its gate and a copy of the tail pulls OUTP
down through a switch, so a dark channel sends a steady zero whatever la3 does. Squelch acts on the driver alone,
because the loop senses la3. Every bench of a specification row and the model bench hold SQUELCH low. In power-down
LOS is high, whatever SQUELCH is, and the flag draws leakage alone.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| LOS asserts after the fiber is pulled, or after the data stops with the average kept | at most 10 us | 0.575 us at ss_hot | los_step |
| LOS de-asserts after data starts under steady light, loop settled | at most 10 us | 1.06 us at ss_hot | los_step |
| Time LOS spends low while the light comes on without data | 0 ns | 0 ns at tt | los_step |
| Squelched output, OUTN - OUTP | at least 125 mV | 246 mV at ss_cold | los_step |
| Assert level, 20 samples a corner | at least 0.5 uA | 0 to 1.84 uA (worst 0 at ss_hot sample 20) | los_levels |
| De-assert level, 20 samples a corner | at most 2 uA | 0.665 to 2.31 uA (worst 2.31 at ff_cold sample 2) | los_levels |
| Hysteresis, 20 samples a corner | at least 1.26 | 1.28 to 1.9 (worst 1.28 at ff_cold sample 2) | los_levels |
| VDD - LOS in power-down, SQUELCH low and high | at most 50 mV | 2.04e-05 mV at ss_hot | power_down |
| Dark steering, 20 samples a corner (reported) | none | -0.598 uA to 0.918 uA | offset |

The assert and de-assert levels are the data's peak-to-peak amplitude with the supply ripple on. los_levels takes
each sample's detector transfer from ramps of a test current of both signs with the loop held at its closed-loop
state at 8 uA, averaged over the two signs, and the comparator's trip levels from ramps of its own input (a .dc sweep
loses the comparator's state under the simulator's compatibility mode). los_waveform runs PRBS7 with the ripple at
each corner in the dark and at 0.5 uA and 2 uA, and its average's difference from the DC transfer corrects every
sample's reading. The corrections sit in benches/los_correction.csv, rebuilt by `make los-correction`, and the row
los_correction_current fails when they no longer match a fresh run. The hysteresis is the ratio of the two levels on
the DC transfer.

The levels miss on some mismatch samples. The gain from the input to la2 spreads 1.71 to 1 over the locked corners,
the ripple reads as about 0.5 uA of data in the dark, and 2 uA of PRBS7 reads about 0.85 of a DC level, so a
threshold fixed at la2 leaves only some 6 % on each side, while the dark reading and the trip levels each spread about
8 mV sigma over 20 samples. Both rows stand in signoff/pending with their figures, and doc/design_notes.md records the
three attempts.

## The four-channel array

receiver_array serves a four-fiber ribbon. Four channels sit side by side at 250 um pitch, each with its own pair of
detectors at the detector edge, and one shared_bias core between the two middle channels feeds each of them a bias
current of its own. A channel is the receiver's chain (TIA, three limiter stages, driver and offset integrator,
unchanged) on a local NMOS diode and 4 pF bypass, which turn that current into the channel's own NBIAS against the
channel's own VSS. We distribute current rather than a bias voltage, because a shared NBIAS would turn every
millivolt of ground drop between tiles into about 1 % of tail current. The diode and bypass sit in a subcircuit of
their own (channel_bias), which also holds the channel's power-down steering.

```
   IN0P/N  IN1P/N  IN2P/N  IN3P/N        detector edge, 250 um pitch
     |       |       |       |
  +------+------+------+------+
  | ch 0 | ch 1 | ch 2 | ch 3 |          channel: tia, la1-la3, cml, offset_integrator,
  +--^---+--^---+--^---+--^---+                   channel_bias (NBIAS diode and bypass)
     |IB0   |IB1   |IB2   |IB3
  +--+------+------+------+---+
  |  shared_bias, pads in the  |         one beta multiplier and start-up, four PMOS branches
  |  middle of the array       |
  +---------------------------+
   OUT0P/N OUT1P/N OUT2P/N OUT3P/N        logic edge
```

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | pads in the middle of the array, one bond wire each |
| INkP, INkN | input | channel k's detectors, as INP and INN of the receiver |
| OUTkP, OUTkN | output | channel k's CML data, 100 fF per side |
| DVDDk, DVSSk | detector bias | tile k's own rails at the detector edge, for channel k's detectors only |
| PDk | input | 1.8 V CMOS, high to power channel k down |
| LOSk | output | 1.8 V CMOS, channel k's loss-of-signal flag (its benches run on the single receiver only) |
| SQUELCH | input | 1.8 V CMOS, squelch for every channel, each gated by its own LOS |

A downed channel steers its branch current into a dummy diode to its own VSS (channel_bias) and clamps its NBIAS,
so the branch PMOS keeps its drain voltage and stays saturated, and the core's shared gate never sees the change.
Cutting the branch instead would take about 1 pC from the core's gate and step the live channels' current. A downed
channel therefore still draws its branch (95 uA at tt). The core and its start-up turn off only when all four PD
pins are high, through a four-input NAND drawn as transistors inside shared_bias.

Each shared_bias branch is 61/64 of the receiver's bias output (95 uA at tt), because the far tile sits about
16 mV below the supply source at ss_hot behind the package and rails, and at the full current the cancellation
pair's input sources kept only 0.096 V over VDSAT on one mismatch sample. The rails are 40 um of met5 from the pads
to each side (res_generic_m5), about 3 mV a rail to the far tile at ss_hot. Each tile carries 25 pF of MIM
decoupling behind 34 ohm of poly, 100 pF and 8.5 ohm in all against the 2 nH of the two bond wires, so the rail
impedance seen from a tile rises to a plateau of 7 ohm to 9 ohm without a resonance up to 3 GHz. The estimated
coupling between neighbouring tiles is 0.5 fF between each pair of facing input and output wires and 1 fF between
the bias wires that run together past a tile.

The array's benches feed VDD and VSS each through 1 nH and 0.2 ohm from the ideal source, with the 20 mV, 100 MHz
ripple of the eye rows applied at the source. Every detector pair hangs from its own tile's rails and is controlled
by its own optical node against the bench's ground, so each channel's photocurrent returns through the package as in
silicon.

Every figure below is the worst over the array's runs in one `signoff run signoff/array.toml` of `make check` on a
clean clone of the design as committed. Every channel simulates the extracted TIA, with the other blocks and the
array's wiring from their schematics and estimates. Rows marked "project" are our own, from the design review of the
array. doc/datasheet.md gives every row with its minimum, typical and maximum.

| Figure | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Lowest eye width of the four channels, 1 Gb/s PRBS7, three aggressors, ripple at the source | at least 0.6 UI | 0.79 UI | ss_hot | array_eye |
| Lowest eye width at tt alone | at least 0.6 UI | 0.82 UI | tt | array_eye |
| Lowest eye width, aggressors 0.25, 0.5 and 0.75 UI late (project) | at least 0.6 UI | 0.785 UI | ss_hot, 0.75 UI | array_eye_aggressors |
| Lowest eye width of the live channels, channel 2's PD raised at the start of the window (project) | at least 0.6 UI | 0.80 UI | ss_hot | array_eye_aggressors |
| Move of a live channel's loop state after channel 2 goes down (project, reported) | none | 0.013 uA | ss_hot | array_eye_aggressors |
| Eye penalty against the single receiver in the same run (project, reported) | none | 0.07 UI | ss_hot | array_eye |
| Crosstalk, worst pair, 1 MHz to 3 GHz (reported; project limit) | at most -40 dB | -56.2 dB | ss_cold | array_crosstalk |
| Rail impedance seen from a tile, 1 MHz to 3 GHz (project, reported) | none | 8.7 ohm | ss_hot | array_crosstalk |
| Fall of the rail impedance after its largest value (project) | at most 3 dB | 2.2 dB | ss_hot | array_crosstalk |
| Shared bias start-up, every branch within 5 %, 1 us and 1 ms ramps | at most 10 us | 2.66 us | ss_hot, 1 us | array_startup |
| Branch spread against the mean of the four, 20 samples a corner (project) | at most 5 % | 0.82 % | ss_cold | array_startup |
| Smallest VDS minus VDSAT, every channel, dark and lit, 20 samples (project) | at least 0.1 V | 0.105 V | ss_cold | array_offset |
| Drop across a switch that is on (steering and string switches), 20 samples (project, reported) | none | 14.5 mV | ss_hot | array_offset |
| Steered share of a cancellation half-tail at 8 uA, 20 samples (project) | at most 0.8 | 0.58 | ss_cold | array_offset |
| Drop of either rail from the pads to the far tile (project) | at most 10 mV | 3.5 mV | ss_hot | array_offset |
| Supply current of the array, 8 uA on every channel (project, reported) | none | 27.7 mA | tt | array_supply |
| Change of a live channel's supply current with one or three channels down, dark (project) | at most 1 % | 0.18 % | ss_hot | array_power_down |
| Supply current of the array with all four channels down, dark (project, reported) | none | 0.22 uA | ss_hot | array_power_down |

A planted fault, one shared_bias branch drawn with its gate on its own drain, must fail the branch spread row (that
branch carries about three times the others' current). The eye penalty and the crossing skew of -0.03 UI to
-0.06 UI that comes with it are the aggressors' data reaching each victim through the package: the design notes
record the runs that separate it.

![Array crosstalk](doc/array_crosstalk.png) ![Array eye](doc/array_eye.png)

Not modelled: the substrate (tiles couple only through the rails, the bias wires and the estimated wire
capacitance), optical crosstalk between neighbouring detectors, the inductance of the on-chip rails, and the layout
of everything but the TIA. Every channel of the array simulates the extracted TIA with the other blocks and the
array's wiring from their schematics and estimates. The whole array is not powered up with data in CI (a 15 us
record of four channels would take over an hour a corner); the single receiver's power-up and acquisition rows
stand for the channel, and array_startup shows that the shared core brings every branch up.

## Getting started

The machine needs ngspice, OpenVAF, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and the `signoff` command,
which is the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list in signoff/pending, which `make check` prints.

```
make eye-typ     # Python environment, then the 1 Gb/s eye at tt, with its figures
make check       # measurement tests, the TIA layout, signoff run on every configuration in turn, then the pending list
```

`make eye-typ` creates a virtual environment in .venv with numpy and scipy, draws the TIA and merges its extraction
(the eye bench simulates it) and runs the eye bench once through `signoff sim` at the typical corner, without the
mismatch samples of the eye rows. `make check` is what CI runs (through .ci/run, which also installs the system
packages it needs). It runs the measurement tests, draws the TIA and merges its extraction, and then runs the
configurations in turn, the small ones first, each with as many simulations at once as `nproc` gives, so that no
run ever shares a core and none comes near its time-out on a two-core machine. It prints each configuration's
output with its wall time and its CPU minutes (signoff and every process it waited for, faults included), then
their sums and the pending list. `taskset -c 0,1 make -n check` shows the jobs that a two-core machine gets.

On a clean clone with ../shared beside it and an empty HOME, `bash .ci/run` took about 56 minutes on 8 cores, the
measurement tests (192) 135 s of it. The sign-off took 3,020 s of wall time and 305.7 CPU minutes: tia.toml 21 s and
0.6 CPU minutes, array.toml 641 s and 80.6, misty_lens.toml 2,358 s and 224.5. That is over the project's bound of
180 CPU minutes, which stands in signoff/pending: the loss-of-signal flag nearly doubles the receiver's transistors and
so the cost of every transient, and the receiver's acquisition, wake, power-up and los_step runs take 7 to 11 minutes
of one core each. Before the flag, the same command took 79.5 to 102.8 CPU minutes, and 49 min 12 s confined to two
cores.

| Target | What it does |
|---|---|
| `make layout` | draws the TIA into build/layout/tia.gds |
| `make extraction` | extracts it (`signoff extract`) and merges its parallel fingers into build/extracted/tia_merged.spice |
| `make layout-plot` | redraws doc/tia_layout.png from it (KLayout's Python module) |
| `make eye-long` | the PRBS15 transistor eye at the four locked corners, 6 to 10 minutes of one core each (doc/eye_long.md) |
| `make crossed-corners` | every short bench at the crossed corners of runs/crossed.toml (doc/crossed_corners.md) |
| `make corner-grid` | ac, stability and startup at all 60 crossings of process, passives, supply and temperature in runs/grid.toml, about 6 minutes of three cores (doc/crossed_corners.md) |
| `make input-range` | the largest average and the smallest peak-to-peak light with an open eye at the four locked corners, and the detectors' DC bias, about 30 minutes of two cores (doc/input_range.md) |
| `make model-typ` | the model bench alone at tt: block simulations, the fitted parameters and the model's runs |
| `make plots` | redraws the pictures in doc/ from the last sign-off run (matplotlib) |
| `make datasheet` | the pictures, then doc/datasheet.md from the last sign-off run and the eye-long record |
| `make stimulus` | rewrites the generated stimulus files in benches/stimulus |
| `make los-correction` | rewrites benches/los_correction.csv from the los_waveform bench at the four locked corners, about 3 minutes of one core each |

## Blocks

| File | Ports | Contents | Current at tt |
|---|---|---|---|
| circuits/bias.spice | VDD VSS NBIAS PD | beta multiplier on res_high_po with a cascode, self-disabling start-up, 25 uA per 4 um of tail width, power-down clamps | 0.15 mA |
| circuits/tia.spice | VDD VSS INP INN OUTP OUTN FBP FBN CMO CMI CANP CANN NBIAS PD | lvt pair with lvt cascodes and PMOS loads, RF = 7.35 kohm, common-mode amplifier at 0.7 of VDD with its reference string's power-down switch, degenerated lvt cancellation pair with PMOS sources that return its common-mode current (drawn) | 2.3 mA |
| circuits/la_stage.spice | VDD VSS INP INN OUTP OUTN NBIAS | lvt pair with 1 kohm res_high_po loads, 12 dB and 3 GHz loaded | 0.8 mA |
| circuits/limiting_amp.spice | VDD VSS INP INN OUTP OUTN LA2P LA2N NBIAS | three la_stage in cascade, la2's outputs brought out for the flag | 2.4 mA |
| circuits/cml_driver.spice | VDD VSS INP INN OUTP OUTN SQ NBIAS | lvt pair with 200 ohm loads into 100 fF; squelch turns the pair's tail off and pulls OUTP down with a copy of it | 1.5 mA |
| circuits/los_detector.spice | VDD VSS LA2P LA2N SENSP SENSN DETO DETI AVGOP AVGON AVGIP AVGIN SQUELCH LOS SQ NBIAS PD | pre-amplifier and weak-inversion rectifier on la2 with a 150 ns average, replica with the NBIAS-referred threshold, comparator whose output picks the hysteresis tap, window comparator on la3's average, de-assert delay, squelch gate | 0.77 mA |
| circuits/offset_integrator.spice | VDD VSS SENSP SENSN CANP CANN CMO CMI NBIAS PD | 1.4 Mohm arms, 5 pF per side, two-stage Miller OTA (DC gain above 380) with its own common-mode loop, 14 kohm and 1 pF output filter, reference string with its power-down switch | 0.09 mA |
| circuits/receiver.spice | VDD VSS INP INN OUTP OUTN PD SQUELCH LOS | top level and receiver_core, with wire loads between the blocks | 7.33 mA |
| circuits/shared_bias.spice | VDD VSS IBIAS0 IBIAS1 IBIAS2 IBIAS3 PD0 PD1 PD2 PD3 | the bias core and start-up of bias.spice with four PMOS branches of 95 uA, enabled while any PD pin is low (array) | 0.43 mA |
| circuits/channel.spice | VDD VSS INP INN OUTP OUTN IBIAS PD SQUELCH LOS | the receiver's chain and its loss-of-signal detector with wire loads on channel_bias, a local NBIAS diode and 4 pF bypass with the power-down steering into a dummy diode (array) | 6.8 mA |
| circuits/receiver_array.spice | see the pin table above | four channels, shared_bias, bias wires and neighbour coupling, and array_supply (rails and damped decoupling) | 27.7 mA |

The TIA and integrator bring the break nets of their loops out as pins (FBP, FBN, CMO, CMI), which receiver.spice
joins. The stability bench instantiates receiver_core, whose ports include every break pair, and opens each loop
there by double injection, on the extracted TIA as on a schematic.

The TIA's inputs and outputs sit at 0.7 of VDD (1.2 V at 1.71 V). Degenerated PMOS sources return half of the
cancellation tail into each input, so RF carries no DC and the input pair's tail and the cancellation tail get the
0.15 V that the inputs used to sit below the outputs. The offset loop's integrator holds the cancellation pair's
gates near 0.73 of VDD. doc/design_notes.md records each design failure met on the way with its cause and fix, and
doc/design_review.rst keeps the findings of the design reviews with the run that covers each.

## Benches

| Bench | Figures | Runs |
|---|---|---|
| benches/eye.spice | eye_width_ui, eye_height_mv, supply_ma, crossing_skew_ui, loop_drift_ua | 4 corners, and 20 samples at ss_hot |
| benches/eye_1g25.spice | eye_height_mv (and the same others) at 1.25 Gb/s | 4 corners |
| benches/ac.spice | zt_min_dbohm, bw_mhz, noise_na, zt_2m_drop_db | 4 corners |
| benches/supply.spice | ripple_ua, worse of dark and 8 uA lit | 4 corners |
| benches/offset.spice | residual_offset_ua, open_loop_offset_ua, headroom_v, steered_fraction, ota_gain, dark_steering_ua | 20 samples at 4 corners |
| benches/stability.spice | tia_pm_deg, tia_cm_pm_deg, loop_pm_deg, loop_fc_mhz | 4 corners |
| benches/startup.spice | startup_us, with the conducting-state checks | 1 us and 1 ms ramps at 4 corners |
| benches/powerup.spice | powerup_us: 1 us ramp with light, data and ripple on, 10 us, open for at least the last 4,000 bits | 4 corners |
| benches/acquire.spice | acquire_us, crossing_skew_ui of the last 1,000 bits, loop_tau_us: light steps on with data, 12 us | 4 corners |
| benches/slow_ramp.spice | slow_ramp_error_ua: 1 ms ramp with steady light | 4 corners |
| benches/power_down.spice | pd_supply_ua, pd_output_mv, pd_los_drop_mv: PD high, dark, the worse of SQUELCH low and high | 4 corners |
| benches/los_levels.spice | los_assert_ua, los_deassert_ua, los_hysteresis and their margins: ramps with the loop held at 8 uA (benches/los_ramps.spice) | 20 samples at 4 corners |
| benches/los_waveform.spice | los_correction_change_mv: the flag's average under PRBS7 with ripple against its DC transfer, and the committed corrections | 4 corners |
| benches/los_step.spice | los_assert_us, los_deassert_us, los_light_on_low_ns, los_squelch_depth_mv: light and data stepping, SQUELCH high, 16.5 us | 4 corners |
| benches/wake.spice | wake_us: PD falls with light, data and ripple on, 10 us, open for at least the last 4,000 bits | 4 corners |
| benches/tia_ac.spice (tia.toml) | zt_min_dbohm at the TIA's outputs, detectors at its inputs, la1 as its load | 4 corners, TIA extracted |
| misty_lens/capacitance.py (tia.toml) | input and output capacitance mismatch of the extracted TIA | once |
| benches/eye_long.spice (runs/eye_long.toml) | PRBS15 eye, skew and loop wander, 6 us | 4 corners, by hand |
| model/characterise.py (command bench model) | bw_error_pct, eye_width_prbs15_ui, baseline_wander_mv, and the comparison figures | 4 corners |
| model/characterise.py (command bench model_compare) | the model on the eye-long bits (long_eye_width_ui, skew, wander) and after a light step (acquire_us, loop_tau_us) | 4 corners |
| benches/array_eye.spice (array.toml) | eye width of every channel with the other three running, the lowest, and the penalty against a single receiver in the same run | 4 corners |
| benches/array_eye_aggressors.spice (array.toml) | the same eye without the single receiver; with channel 2 powered down, the three live channels' eye, channel 2's output level and the live loops' shift | ss_hot, with the aggressors 0.25, 0.5 and 0.75 UI late, and with channel 2's PD raised once |
| benches/array_crosstalk.spice (array.toml) | crosstalk_db (worst pair and frequency, 1 MHz to 3 GHz), adjacent and far pairs, rail impedance and its peaking | 4 corners |
| benches/array_offset.spice (array.toml) | headroom_v, steered_fraction of every channel, rail_drop_mv, dark and lit | 20 samples at ss_hot and ss_cold |
| benches/array_startup.spice (array.toml) | startup_us of every branch, branch_spread_pct against the mean of the four | 1 us and 1 ms ramps at 4 corners, the spread on 20 samples |
| benches/array_supply.spice (array.toml) | supply_ma of the whole array with 8 uA on every channel | tt |
| benches/array_power_down.spice (array.toml) | every live channel's supply current, dark, with all up, each channel down, each channel up alone and all down; live_current_change_pct, pd_supply_ua | 4 corners |

The eye benches drive PRBS7 (benches/stimulus, written by misty_lens/prbs.py) through the detector models with
100 ps edges, 6 uA to 10 uA per detector, starting at the 8 uA average, with 20 mV at 100 MHz on VDD. The detector
models (benches/detector.spice) are controlled by the optical node against the bench's ground and hang from the
receiver's own VDD and VSS, so a movement of either rail is never read as light (tests/test_detector.py). The post script
misty_lens/eye.py judges the last 127 of 300 bits. It finds the latency from the positive correlation with the sent
bits, so an inverted output reads as a closed eye, and it voids the run (exits non-zero) on a record shorter than its
window, on a transient operating point, or on a loop drift above 0.02 uA referred to the input across the window.
The power-up and acquisition benches use a PRBS7 period that ngspice repeats, and misty_lens/acquisition.py judges
every 127-bit window of their records in the same way. Their time step follows the truncation error, held seven
times tighter than ngspice's default, under a 200 ps bound, which gives the eye bench's 20 ps figures with a third of
the time points (doc/design_notes.md).

The offset bench names no device, because the extraction renumbers the TIA's devices. It writes ngspice's device
table (`show`) after each operating point, and misty_lens/headroom.py takes the smallest VDS - VDSAT over every
device that carries 2 uA or more and is neither diode-connected nor a switch that is on. Steering comes from the cancellation pair's
degeneration voltages.

Seven planted faults check that the checks catch real slips. The loss-of-signal comparator's tap taken from the
wrong output must fail the hysteresis row, and crossed integrator input arms must fail the offset
loop's phase margin, swapped terminals on the bias start-up device must fail the start-up row, the start-up's
pull-up gate left on VSS instead of PD must fail the power-down leakage row (it draws about 1 uA, under the 2 uA of
the power-down row, so the project holds the power-down current to 0.2 uA at every corner, where only leakage fits), integrating
capacitors drawn 5 um a side instead of 50 um (a hundredth of the area) must close the model's PRBS15 eye through its
loop pole, one feedback resistor drawn 10 % long must fail the TIA's LVS, and one shared_bias branch drawn with its
gate on its own drain must fail the array's branch spread.

The array's eye bench drives channel 1, which has two neighbours, with the eye bench's own pattern, and channels 0,
2 and 3 with the same PRBS7 shifted by 32, 64 and 96 bits, channel 2 inverted, so that no aggressor repeats the
victim's bits in phase (benches/stimulus/array_prbs7_1g.spice). misty_lens/array_eye.py judges every channel against
its own bits with the eye bench's rules. A single receiver on the victim's light, fed from its own ideal source with
the same ripple, runs in the same deck, so the penalty compares the two at the same corner. Five receivers at the
eye bench's 20 ps step bound took 9 to 11 minutes of one core a run, so this deck holds the truncation error seven
times tighter with a 200 ps bound (7 minutes, widths within 0.005 UI). The late-aggressor and power-down runs use
benches/array_eye_aggressors.spice, which shares benches/array_eye_bench.spice with the plain deck but has no single
receiver, because only the plain runs report the penalty. In the power-down run channel 2's PD rises at the start
of the judged window, which then lies a pattern period later (432 ns of record), and the judge leaves channel 2 out
of the width, requires its output to stay within 10 mV of zero over the last half of the window, and judges the
live channels' drift on the pattern period before the toggle. misty_lens/crosstalk.py divides each
victim's output with one aggressor lit by the victim's own transimpedance at 20 MHz, and reads the rail impedance
from a 1 A test current across each tile's rails.

## Behavioural model

model/receiver.va is a continuous-time Verilog-A model of the whole receiver with its six pins, compiled by OpenVAF
and loaded into ngspice as OSDI. The input current (half the difference of the currents into INP and out of INN)
gets the input offset, a white noise current, the circuit's own supply coupling and the loop's current. Two real
poles and the transimpedance to la3's output follow, then a tanh at la3's limited swing. The loop integrates that
limited signal, as the transistors' integrator senses la3, so clipping drives both loops alike. The driver's gain
and its own tanh at its swing into 100 fF give the outputs. The upper detector's 60 fF to VDD stays in the bench.

The model bench, model/characterise.py, runs at every corner through signoff's netlist, with the TIA extracted:

1. The whole receiver with its loop closed: the operating point, the closed-loop response from 10 kHz to 10 GHz,
   the sense point and TIA outputs at 20 MHz, the response to VDD at 100 MHz and .noise
   (misty_lens/characterisation.py).
2. The receiver with its loop opened and 10 uA either way, for the limited levels of la3 and the driver in place.
3. DC sweeps of la3 into the driver and integrator, and of the driver into 100 fF, each fitted to a tanh. Either swing
   more than 10 % away from the level in the receiver fails the bench.
4. The loop pole is the response's lower -3 dB frequency against 20 MHz. The two real poles keep its upper -3 dB
   frequency, and their ratio and the gain are fitted from 20 MHz down to 10 dB below. The parameters go to
   parameters.json in the run folder.
5. The model (misty_lens/model.py, decks in model/): its AC, noise and ripple, and PRBS15 for 8,000 settling bits and
   then one whole period of 32,767 bits with the ripple on, for the eye and the baseline wander.

It prints bw_error_pct (the model's -3 dB frequency against the transistors'), eye_width_prbs15_ui and
baseline_wander_mv, with the comparison figures beside them. The model_compare bench takes the parameters again and
runs the model on the bits of the transistor eye-long record and through the acquire bench's light step. A failed
simulation or fit voids either bench, and nothing is kept between runs. doc/datasheet.md compares the model with the
transistor eye-long record and with the acquire bench.

## Not built yet

Only the TIA is drawn. The limiter, driver, integrator, loss-of-signal detector and both bias cells, the channel tile
and the array are judged on their schematics with estimated wiring. The array's channels carry LOS and SQUELCH, but
the loss-of-signal benches run on the single receiver only. Each of these stands in signoff/pending.
signoff/pending lists the crossings outside the locked corners where the headroom rule or the offset loop's
crossover is not met.

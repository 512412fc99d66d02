# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs in
ngspice on the kit's corners unless an entry says otherwise.

## Bias

- **PMOS mirror in triode.** The first mirror used pfet_01v8 at W/L = 16/4. It needs about 1.5 V of VSG for 25 uA,
  so it sat in triode and the bias current moved 25 % to 90 % between 1.71 V and 1.89 V. The mirror now uses
  pfet_01v8_lvt (VSG 0.72 V at tt, 0.80 V at ss_cold).
- **Supply sensitivity of the core.** With every core device at L = 8 and no cascode the core still moved 1 % over the
  supply range, because nfet_01v8 in weak inversion keeps gds/Id near 4 %/V even at that length. The wide device got
  an NMOS cascode whose gate rides on a res_high_po level shift above the diode, which needs no extra branch. The core
  now moves about 0.5 %.
- **Slow settling.** At L = 8 the PMOS mirror put about 50 pF of gate on its node, and the core settled 2.6 us to
  3.0 us after VDD reached 1.71 V. The PMOS devices went to L = 4 at the same W/L, which gives 0.7 us to 0.8 us. The
  price is a 2.2 % to 2.4 % supply sensitivity at the tail mirror instead of 1.5 %.
- **Weak seed.** A start-up referenced to a diode-connected NMOS, chosen so that no device rests in triode, injected
  only nanoamperes once the NMOS gate rose a little. It failed to start within a 1 us ramp at every corner. The usual
  inverter start-up was kept, so its detector device rests in triode by design.
- **Channel charge of the pull-up.** On the 1 us ramp the long pull-up drags its node to about -0.34 V until a
  junction clamps it, and the start-up waits until VDD is near 1.3 V. Start-up still completes within 0.8 us of VDD
  reaching 1.71 V, so this was left alone.
- **Figures lost between analyses in the startup bench.** A vector made with `let` belongs to the plot that was
  current, so a value computed before `tran` was undefined afterwards, and startup_us came out as 0, a passing figure.
  Values now cross analyses as control variables, and a failed step leaves startup_us undefined, which fails the run.
- **Start-up pull-up outside its model.** At W = 0.42, L = 20 the pfet_01v8 model fails its own BSIM4 parameter
  check (Pclm is negative), and ngspice stops on it unless model checks are switched off. The pull-up went to L = 10,
  which still sources under 1 uA, and start-up stays within 0.7 us at every corner.
- **Dead start-up that still starts.** With the start-up device removed, the core at ss_hot with the 1 ms ramp starts
  on subthreshold leakage near VDD = 1.1 V, so that one run passes correctly. The other seven print the failing value.

- **Supply sensitivity of 5.8 % with low poly.** At ss, 100 C and low poly the constant-gm core runs at 41 uA, and
  the PMOS mirror (W = 64) kept only 0.04 V over VDSAT at 1.71 V, so the current moved 5.8 % between 1.71 V and
  1.89 V and the start-up row failed at that crossing. The mirror went to W = 128 and the output branch to W = 512,
  which gives 4.6 % there and a start-up of 0.85 us to 0.90 us.
- **Supply sensitivity of 5.6 % at fs, 100 C with low poly.** The whole corner grid found one more crossing where the
  start-up row failed on its supply rule. Slow PMOS put the mirror's VDSAT at 0.26 V, and the 0.56 V level shift of
  XR2 on top of the NMOS diode left XM4 only 0.32 V of VSD at 1.71 V. XR2 went from L = 70 to L = 60, which leaves
  XM4 0.12 V over VDSAT there and the current moving 3.9 %, and keeps XM2 0.19 V over VDSAT at ss_cold. L = 50 gave
  2.9 %, but the bandwidth at that crossing fell to 602 MHz. The bias current at 1.71 V rises 2 % to 4 % with
  either, which tipped the offset loop below (offset integrator).

## Limiter and driver

- **Tails 5 % high.** The first tails used 8 um fingers against the 4 um of the bias unit device and drew 0.84 mA
  in place of 0.8 mA. Fingers of exactly 4 um bring them to 0.79 mA.
- **Driver swing too large.** The first 200 ohm load (W = 2.85, L = 1) measured 257 ohm, because the res_high_po
  head resistance (about 346 ohm um over W) dominates a short resistor. W = 5.73, L = 2.24 gives 200 ohm.
- **Thin gain margin.** With corrected tails the chain gave 36.6 dB at tt. The stage load went from 960 ohm to 1 kohm,
  which gives 37.2 dB at 1.53 GHz.
- **First-stage headroom.** At ss_cold with a 0.95 V input common mode the la1 tail keeps only 0.06 V above VDSAT.
  The lvt pair needs about 0.75 V of VGS there, with its source 0.26 V above the substrate, and doubling its width
  buys only 20 mV at a cost of 0.6 GHz a stage. The TIA output common mode is held at 1.0 V or more instead.
- **Gain at ff_cold.** The chain gives 34.4 dB there, because the low poly corner is not fully offset by the bias
  current at 0 C.

- **Driver tail at 0.01 V over VDSAT with low poly.** With slow transistors at 100 C and low poly every tail carries
  1.65 times its typical current, la3's output common mode falls and the driver's tail ran out of room. The driver
  pair went from W = 16 to W = 24 for a lower VGS, which also raised the ss_hot bandwidth from 692 MHz to 709 MHz.

## TIA

- **Output common mode of 1.0 V starved the input pair's tail.** The lvt input pair needs about 0.8 V of VGS at
  ss_cold, the inputs sit 0.13 V to 0.16 V below the outputs because the cancellation tail current flows through RF,
  and the tail needs 0.26 V. The inputs must therefore sit at 1.06 V or more, and at 1.0 V on the outputs the pair
  would need several hundred um of width to carry its current. The common-mode reference is now 3/4 of VDD, so the
  outputs sit at 1.35 V at tt, 1.27 V at 1.71 V and 1.42 V at ff_cold. This also solves the headroom of la1's tail,
  which keeps 0.33 V over VDSAT at ss_cold.
- **Bandwidth stopped at 1.44 GHz.** The input pair's gate-drain capacitance sat across RF and was multiplied by the
  loop gain. Cascodes with their gates on VDD, which need no bias, took the TIA to 1.9 GHz, and part of that was
  traded back for headroom (1.6 GHz at tt).
- **Common-mode error pair in triode.** Regular pfet loads needed 1.2 V of VSG at 1.1 mA, which left CMO at 0.6 V,
  below the error pair's source plus VDSAT. The loads are pfet_01v8_lvt (VSG about 0.8 V).
- **Output common mode 15 mV to 30 mV below the reference.** The loads run at a lower VSD than the mirror diodes, so
  a balanced error pair gave them too little current and the loop (gain about 9) kept an error. The diodes are now
  1/53 of a load in place of 1/45, and the error is 16 mV at most (ss_cold).
- **Loads and tail at ss_hot only 0.02 V to 0.03 V over VDSAT.** VDSAT rises to 0.24 V in the tail and 0.45 V in the
  loads at 100 C. The loads were widened from 64 um to 128 um and the reference raised from 8/11 to 3/4 of VDD. ss_hot
  now keeps 0.064 V to 0.081 V and ss_cold 0.16 V or more, for about 0.1 GHz of TIA bandwidth.

- **Headroom at ss_hot under 0.1 V, and the rule checked on too few devices.** The headroom figure covered only the
  tails and the two pairs, and at ss_hot it read 0.050 V (cancellation tail), 0.072 V (TIA tail) and 0.079 V (PMOS
  loads). The cancellation pair's 45 uA of common-mode current flowed through RF, so the inputs sat 0.15 V below the
  outputs and every device under them lost that much. Degenerated pfet_01v8_lvt sources now return half the
  cancellation tail into each input, so RF carries no DC, and the common-mode reference went from 3/4 to 0.7 of VDD,
  which gives the loads their margin back. The cancellation pair became nfet_01v8_lvt at W = 8 for a lower VGS. The
  offset bench now reads VDS - VDSAT of every conducting device from ngspice's device table, and the TIA's smallest
  margin over the 20 samples was then 0.134 V at ss_hot.
- **Input sources in triode.** The first input sources (W = 4, L = 2) needed 1.1 V of VSG at ss_hot and sat at
  VDSAT = 0.58 V, so they delivered 19 uA of the 22 uA and left 20 mV of common-mode error. W = 32, L = 1 with 0.12 V
  across each degeneration resistor keeps them 0.12 V or more over VDSAT.
- **Offset loop corner at 1.0 MHz.** The lvt cancellation pair has more gm than the nfet_01v8 pair it replaced, which
  raised the loop's crossover to 1.01 MHz at tt and ff_cold and 1.08 MHz at ss with 1.89 V and 0 C. The degeneration
  went from 4.9 kOhm to 8.3 kOhm (L = 34), which puts the crossover at 0.57 MHz to 0.88 MHz and also lowers the
  pair's noise.
- **Noise.** The input sources add about as much noise as RF, so the input noise rose from 60.5 nA to 77 nA at
  ss_hot, still half of the 150 nA stretch figure.

- **Crossed corners at 1.71 V and 100 C.** With fast NMOS at low supply the cascodes, whose gates sit on VDD, left
  the input pair 0.065 V over VDSAT, and the loads and the input sources had 0.07 V to 0.09 V. Three attempts were
  recorded. Cascodes of nfet_01v8_lvt at W = 36 moved the squeeze to the cascodes themselves (0.070 V). lvt cascodes at
  W = 18 with the loads widened to 192 um and the input sources to 48 um gave 0.103 V or more on the TIA at sf, ff and
  fs with 1.71 V and 100 C. Cascodes at W = 24 lost it again at sf (0.079 V), so W = 18 stays. The common-mode error
  pair became lvt for its tail at fs and 100 C. The wider loads cost the ss_hot bandwidth about 50 MHz (714 MHz on
  the schematic).

## Offset integrator

- **Lit offset loop at its sign edge at 1.71 V, 100 C with low poly.** With 8 uA steered at ss and fs, low poly,
  1.71 V and 100 C the integrator's outputs sit 0.185 V apart, and the 2 % to 4 % more bias current of the start-up
  fix above turned the loop's return ratio at 1 Hz from 1.0e5 at -7 deg to 5.8e5 at -141 deg, so the stability
  bench's sign check failed it (margin 0). XR2 at L = 65, which moves the current half as much, failed the same way
  at fs. The eye at those crossings stayed open and settled (0.85 UI, 0.009 uA of drift), so the loop turns over
  below 10 Hz rather than oscillating. The reference went from 3/4 to 0.73 of VDD (top resistor 88 kohm). 0.741
  still failed, 0.736 and 0.732 passed. It costs 19 mV of the cancellation tail's headroom at ss_hot, whose smallest
  VDS - VDSAT over 20 samples falls from 0.127 V to 0.108 V, and about 25 mV at the two crossed corners where that
  tail was already the tightest device (ss with low poly at 1.71 V and 100 C now -0.018 V, fs at 1.71 V and 100 C
  0.050 V, both listed as unmet before).
- **Offset loop crossover of 1.21 MHz with low poly and MIM.** At 0 C with low poly and MIM the loop's crossover
  reaches 1.00 MHz to 1.21 MHz (ss, 1.89 V worst) against the project's 1 MHz, and Zt(20 MHz) - Zt(2 MHz) reaches
  +1.04 dB and +1.22 dB at two of those crossings. The crossover follows 1/RC of the integrator's passives: low poly
  and MIM add about 30 %, slow transistors 15 %, cold 18 % and the high supply 7 %. The grid spans 0.35 MHz to 1.21
  MHz, a ratio of 3.4 inside the window's 5, so only a slower loop can centre it. Arms of 1.8 Mohm met the grid
  (0.27 MHz to 0.94 MHz), and 1.7 Mohm reached 0.99 MHz, but either lengthens the loop's time constant under data
  at ss_cold to 4.1 us to 4.3 us, which the acquire bench's 12.2 us record can no longer fit, and power-up grows to
  4.8 us. The time constant at ss_cold scales as the inverse of the crossover, so every uniform slowing fails one
  side or the other. The crossings stay listed in signoff/pending.
- **Common-mode error pair in triode**, as in the TIA. The loads and mirror diodes are pfet_01v8_lvt.
- **CANP load 0.08 V over VDSAT with 8 uA steered at ss_cold.** The reference went from 4/5 to 3/4 of VDD and the
  loads from 16 um to 32 um (0.21 V now).
- **Common-mode loop margin of 46 deg.** The 370 kohm sense resistors and the error pair's gate made a pole near
  18 MHz. The sense resistors are now 107 kohm.
- **Common-mode loop margin of 4 deg to 14 deg** once the loads were widened, because the pole at the loads' gates
  moved toward the crossover. 1 pF from CANP and CANN to VSS is now the dominant pole (64 deg to 74 deg).

- **OTA gain of 19.** The 107 kohm common-mode sense resistors loaded the single-stage OTA, so 8 uA of steering left
  about 9 mV at the limiter output, which the clipped limiter supplied by widening its ones (-0.035 UI of crossing
  skew on the PRBS15 record at tt). A single stage could not reach 200 even unloaded: the lvt PMOS load gives gm/gds
  near 35, the best long-channel pair about 170 at tt, and a cascode has no room beside the lit output at ss. The OTA
  is now two stages with Miller compensation, and gains 384 to 502 over the 20 samples at every corner.
- **Common-mode loop in phase.** In the first two-stage draft the common-mode loop acted on the first stage's
  high-impedance loads. The outputs' common mode reached the summing nodes through the integrating capacitors, moved
  the tail and came back in phase through the second stage (a margin of 430 deg, that is, positive feedback). The
  first-stage loads now take their gates from the midpoint of their own drains, and the common-mode loop acts on the
  second stage's sinks.
- **TIA margin read 0 with the 1 F hold.** At 1 Hz the high-gain offset loop still turned the TIA's return ratio by
  11 deg to 21 deg, against the sign check's 15 deg. The stability bench holds the pair's gates with 1 kF.
- **A second loop when lit.** With 8 uA steered, a mismatch of the sense resistors turns the OTA's output
  difference into common mode, and the unbalanced cancellation pair turns that back into a differential current.
  At a gain of 1,000 and with W = 0.35 sense resistors it reached a loop gain of 0.8 on one ss_hot sample. The sense
  resistors are W = 1.41, the output PMOS wide and at a low current density, and the gain about 450.
- **Gain margin of 9 dB to 10 dB.** Above the OTA's crossover the arms fed straight through to the outputs. A 14 kohm
  and 1 pF filter between the OTA and the pair's gates, outside the OTA's own loop, gives 14 dB or more and also
  stops the Miller capacitors from carrying VDD ripple onto the pair's gates, which had doubled the loop drift of the
  1.25 Gb/s eye at ff_cold.
- **Output common mode 14 mV low.** Channel-length modulation in the current copies that feed the sinks. L = 2 copies
  and L = 4 sinks bring it to 8 mV.

## Four-channel array

- **Headroom at ss_hot behind the package.** With each shared_bias branch at the receiver's full 4x of the mirror
  (100 uA at tt), the array_offset bench found the cancellation pair's input sources 0.096 V over VDSAT on one of 20
  mismatch samples at ss_hot, against 0.1 V. The package takes 10 mV of supply at 26 mA and the rails another 6 mV
  to the far tile, and those sources' VSD follows 0.3 of the local supply less their degeneration drop. Wider rails
  could return at most 2 mV of it. Each branch is now 61/64 of 4x (95 uA at tt), which lowers VDSAT and the
  degeneration drop together and gives 0.113 V. The TIA itself stays as the single receiver has it.
- **Rail impedance hump at ff_cold.** The first decoupling (25 pF a tile behind 27 ohm of res_generic_po, about
  1.5 times sqrt(L/C) in all) left a hump of 6.3 ohm at 533 MHz at ff_cold, where low poly brings the resistors
  down to about sqrt(L/C), and the impedance fell 2.2 dB from there to 3 GHz. 34 ohm a tile (1.9 times) puts the
  largest impedance on the plateau near 1 GHz at every corner. 150 pF and 200 pF with proportionally smaller
  resistors still showed a 1.8 dB to 1.9 dB hump at ff_cold for 1.5 to 2 times the area. The 1.2 dB to 1.3 dB
  that remains after the plateau is the channels' own capacitance across the rails (about 4 pF) shunting the
  resistors, not a resonance.
- **Eye penalty from the aggressors' edges.** Every channel's eye is 0.06 UI to 0.08 UI narrower than the single
  receiver's in the same run, with -0.03 UI to -0.06 UI of crossing skew where the single receiver has 0.003 UI or
  less. At tt the victim alone with dark aggressors gave 0.87 UI, and the array without the package (1 fF and
  1 mOhm in the bond wires) gave 0.875 UI on every channel with 0.001 UI of skew. So the aggressors' data reach
  the victim through the package, and the one-signed skew says that what arrives does not depend on the direction
  of the aggressors' edges. Our reading is that every differential stage draws a little extra supply current as it
  passes balance, common to all four channels' edges, and that the rail bounce reaches each victim through its
  detectors' 60 fF to either rail as an input current of one sign. That step was not separated in a run of its own
  (the 100 MHz ripple hides it in the recorded supply current). 100 pF a tile behind 11 ohm (3.1 ohm of rail
  impedance) halved the penalty at tt to 0.035 UI and the skew to -0.012 UI, for four times the decoupling area.
  The eye rows hold with 0.18 UI of margin at the first size, so the smaller decoupling stays.
- **Crosstalk set by the input wiring.** Small-signal crosstalk is -56 dB to -57 dB between adjacent channels and is
  set by the 0.5 fF estimated between the facing input wires of neighbouring tiles. Without the coupling estimates
  it reads -69 dB, which is the rail path. An undamped 8 pF on a scratch copy peaked the rail at 49 ohm near 1 GHz,
  but the crosstalk read only -52.5 dB, because in that band the aggressor's own chain draws part of its
  photocurrent back from its rails. The rail peaking row, not the crosstalk row, is what would catch a lost damping
  resistor.
- **Sign-off over 30 minutes with three configurations.** With the receiver on 4 cores and the array on 4, the
  receiver's eight power-up and acquisition runs went in two waves and the receiver took 36 minutes. Putting those
  benches first in its configuration changed nothing, because signoff queues runs in the order of the rows, the
  locked rows first, so they start after about 110 shorter runs whatever the bench order. 5 cores for the receiver
  and 3 for the array gave 38 and 26 minutes on a clean clone. On this machine an acquisition run alone took
  11.3 minutes, against 4.6 to 5.3 minutes in the CI record before the array, so the receiver's two long benches set
  the time, and the array's eye runs (about 7 minutes each with five receivers in the deck) are not on that path.
- **Loop over file names in ngspice.** In the crosstalk and offset decks `name$variable.dat` and
  `xch$channel.xtia` were read as variables called `variable.dat` and `channel.xtia`. The crosstalk deck writes
  `crosstalk_lit{$lit}.dat`, and the offset deck names each channel in full.
- **Reference receiver left out with `.if`.** The first saving put the single receiver of the array eye deck inside a
  netlist `.if` on a parameter, so that only the plain runs would carry it. Every run at ss_hot then died while
  reading the netlist, on about 45 undefined kit parameters (rrdl, cp1f and others). With an `.if` in the deck
  ngspice keeps every kit model instead of dropping the unused ones, and the kit's high resistor and capacitor
  corner files leave those parameters undefined. The deck is now two decks that include one common bench
  (benches/array_eye_bench.spice): array_eye with the reference receiver for the plain runs, and
  array_eye_aggressors without it for the late-aggressor and power-down runs. Run side by side at ss_hot on the
  schematic, a plain run took 129 s of one core with the reference and 92 s without it.
- **PD toggle that did nothing.** `alter @vpd$channel[pwl] = [...]` in the control section ran without a message and
  left the PD source at 0 V, because ngspice reads `$channel[pwl]` as an index into the variable. The form
  `alter vpd$channel pwl = [...]` works, also on a source that has only a DC value in the netlist.
- **Loop not settled before an early toggle.** With PD rising at bit 173, the start of the plain runs' window, the
  drift over the pattern period before it (bits 43 to 169) read 0.0187 uA on channel 1 in the plain ss_hot record,
  against 0.02 uA, and up to 0.035 uA over the period from bit 3. The toggle run is therefore a pattern period longer
  (432 ns, toggle at bit 300), and its drift before the toggle reads 0.011 uA.

## Power-down

- **A pull-up left on draws only a microampere.** With the start-up's pull-up gate on VSS instead of PD (the fault
  startup_pullup_on), the kick clamp holds the kick node low, so XM10 never conducts between the pgate and ngate
  clamps and the receiver draws only the pull-up's own saturation current: 1.11 uA at tt, 0.79 uA to 1.54 uA over
  the corners (schematic), under the 2 uA row at every corner. The clean design draws leakage alone, 2.8 nA at tt and
  26 nA at ss_hot. A second row, power_down_leakage, holds the power-down current to 0.2 uA at every corner, which
  any standing path (a reference string, the pull-up, a gate left mid-rail) exceeds, and it catches the fault.
- **Wake record too short at ss_cold.** The first wake deck ended 9 us after PD fell, as the powerup deck ends 9 us
  after the ramp. At ss_cold the eye opened 5.2 us after PD fell and was open for only 3,899 bits before the end,
  under the 4,000 that the judge wants, so the run was void. Wake-up takes longer than power-up there because the
  light is on throughout: in power-down the photocurrent has no path but the junctions, and the loop starts from an
  empty integrator with 8 uA to acquire after the core restarts. The record now ends 10 us after PD falls (5.1 us
  at ss_cold on the schematic).
- **Steering switch too weak for the judge.** A channel's steering switch was first a W = 16 um nfet_01v8. Its
  source sits on the channel's NBIAS diode, about 0.8 V above its body, so the body effect left it 0.15 V of
  overdrive at ss_hot, and it carried the branch with 62 mV across it. The headroom judge, which calls a device a
  switch only below 50 mV, read it as a starved device at -0.06 V of margin on every channel, and array_headroom
  failed at ss_hot. It is now an nfet_01v8_lvt of W = 32 um (14 mV at ss_hot), and so is its partner into the
  dummy diode.
- **Switches read as starved devices.** The reference strings' power-down switches carry 3 uA to 5 uA with 1 mV to
  2 mV across them, and the headroom judge, which takes every conducting device that is not a diode, read them at
  -0.72 V of margin. The offset bench now writes vbs as well, and the judge passes over a device whose gate lies
  within 50 mV of the far rail, counted from its body's rail, with at most 50 mV across it, and prints the largest
  such drop as switch_drop_mv (about 2 mV at ss_hot with W = 8 um).

## Loss of signal

- **Threshold spread too wide for the rows (three attempts).** The flag's threshold is a DC level at la2 set by a
  replica of the detector, and the gain from the input to la2 spreads 1.71 to 1 over the locked corners (254 kohm at
  ss_hot, 148 kohm at ff_cold, from a DC sweep with the loop held). The ripple reads as about 0.5 uA peak-to-peak and
  0.5 uA of data with it as about 0.64 uA, and 2 uA of PRBS7 reads about 0.85 of a DC level of the same amplitude,
  so a threshold fixed at la2 with a de-assert 4/3 of the assert level fits the rows with some 6 % to spare on each
  side before any mismatch. Attempt 1 took the reference from a VDD string and built the replica with a pair of 16
  times the area at the main pair's W/L: the replica's gain ran 8 % to 18 % above the main stage's (different
  channel lengths in moderate inversion) and the 1.71 V corners lowered the threshold where the gain is highest, so
  the assert levels spread 2.3 to 1 over the corners. Attempt 2 gave the replica the main pair's own devices: the
  gains then agree within 1 %, but the replica's input offset read as 18 % sigma of the threshold on 8 samples.
  Attempt 3 is the design: four copies of the main stage in parallel for the replica, the threshold as a ratio of
  resistors times NBIAS (an OTA copies NBIAS across RX), and the replica's common level tracking la2's. Its nominal
  assert levels spread as the gain does, and on 20 samples the dark reading and the trip levels each spread about
  8 mV sigma (0.15 uA to 0.2 uA of input), so 21 of 40 samples at ss_hot and ss_cold assert below 0.5 uA (medians 0.58 uA and 0.50 uA)
  and 14 of 20 at ff_cold de-assert above 2 uA (median 2.08 uA), in the sign-off run. The dark reading's spread did not move when the stages'
  tails and loads were made four times larger. The two stages' input pairs (the main one small, because it loads
  la2) are what remains: the rectifier reads the main pair's offset in the dark, and the replica's offset adds to the
  threshold. The rows stay open in signoff/pending.
- **DC sweeps lose the comparator's state.** Under the compatibility mode that the sign-off gives ngspice
  (ngbehavior=hsa) every point of a .dc sweep fell back to gmin stepping, on the receiver without the flag as well, and
  the comparator landed on either side of its hysteresis: both sweep directions tripped at the same level. The
  los_levels bench ramps the test current and the comparator's input in one transient instead (3.8 us, about 10 s
  of one core), which keeps the state.
- **Replica's level pulled by the comparator.** With 300 kohm into the replica's average, the comparator's gate
  capacitance carried the input ramp's movement of its tail node into it and moved it 9 mV, so the rising trip read
  15 mV high. The replica's level now has 30 kohm and 1 pF.
- **Window comparator undecided at ss_cold.** Its mirror diode was an nfet's partner, pfet_01v8, which needs 1.3 V
  of VSG at ss and 0 C. The pair's plain side went into triode, both sides carried the same current, and the output
  sat at the inverter's threshold, so LOS stayed high whatever the amplitude. The mirror is lvt now.
- **Headroom of the reference's OTA.** The first OTA (NMOS pair on NBIAS, NMOS follower into RX) left its tail and
  its mirror with 0.03 V to 0.06 V over VDSAT, because its inputs sit at 0.8 V and the follower's source 0.8 V above
  its body. It is now a PMOS pair in weak inversion driving a PMOS pass device from the string's bottom, with 0.11 V
  or more at every corner. The amplitude comparator is PMOS-input for the same reason.
- **Squelch lost to la3.** A switch from OUTP into the driver's tail, at a third of the pair's width, shares the tail
  with the pair. While the loop slews la3 drives the pair's gate to VDD as well, so the pair kept most of the current
  and OUTP sat 143 mV above OUTN at tt. Squelch now turns the pair's tail off at its gate and pulls OUTP down with a
  copy of the tail through the switch: 246 mV to 303 mV below OUTN.
- **LOS glitched low twice while the loop slewed.** When the light came on without data, la2 read as full amplitude
  some 30 ns before the window's average saw la3 move, and at the end of the slew the window released while the
  detector's average was still falling (300 ns low). LOS now falls only after the conditions have held for 0.6 us to
  0.9 us (a capacitor filled by a weak PMOS), and rises at once.
- **Numeric overflow in one sample.** res_xhigh_po's body carries a voltage coefficient with a square, which
  overflowed during one sample's Newton iterations at ff_cold. The flag's filters use res_high_po.
- **Sign-off CPU time.** The flag's 79 transistors nearly double the receiver's 101, and every transient of the
  receiver took about twice as long (the eye bench at tt: 17 s without the flag, 43 s with it, on this machine).
  make check went from 80 to 100 CPU minutes to 292, over the project's 180. KLU in place of ngspice's default
  solver gave the same eye figures about 15 % faster, but ngspice runs no .noise analysis with KLU (the ac bench and
  the model bench lost their figures) and the array eye deck's operating point at ff_cold then converged only as a
  transient one, which its judge refuses, so both configurations keep the default solver. los_step's record went
  from 16.5 us under a 200 ps bound to 14.5 us under 500 ps. The bound stays open in signoff/pending.
- **Flag's switches near the judge's limit.** The power-down switches on the rectifiers' drains (W = 4 um, 50 uA)
  and on the replica's common level (W = 8 um, 104 uA) had 37 mV and 40 mV across them, up to 48 mV on one sample,
  just under the 50 mV below which the headroom judge calls a device a switch. They are 16 um and 32 um now, about
  10 mV each.
- **Power-down current through the flag.** The first power-down run drew 82 uA: the rectifiers' gates sit at VDD in
  power-down, and the average's clamp to VSS drew their current, and each window comparator's output clamp to VSS drew
  its pair's current from the mirror clamp. A later clamp of the OTA's output to VDD fed the OTA's pair backwards
  (118 uA). The rectifiers' drains now hang from a power-down switch, the window's clamps are both at VDD, the OTA's
  output goes to VSS and the string's supply has a switch: 5.7 nA at tt.

## Stability bench

- **TIA differential margin read 0.** With the offset loop closed, the TIA's return ratio at its break is nulled
  below about 10 MHz (0.015 at 1 Hz), so the sign check failed a healthy loop. The bench holds the pair's gates with
  1 F while it measures the TIA loops. The offset loop is three decades slower, and its own measurement runs without
  the hold.
- **Integrator common-mode margin of 452 deg to 456 deg.** At 1.71 V, 100 C with low poly the opened common-mode loop
  of the integrator has a lightly damped resonance near 55 kHz, and ngspice's continuous phase slipped a whole turn
  across it, so the bench printed the real 92 deg to 96 deg plus 360. The offset loop's row takes the lower of two
  margins, so a slipped turn could have hidden a failing one. Each margin is now folded into -180 deg to 180 deg.
- **Hand runs at 1.71 V ran at 1.8 V.** The deck's default `.param vdd=1.8` overrode a wrapper's value placed before
  the include, because the last `.param` wins. Wrappers put their parameters after the include.

## TIA layout

- **Dummies counted by LVS.** A dummy that shared a drain column with its neighbour and had its gate on a rail was
  still a device to netgen, which drops only dummies with gate, source and drain on one net. The input pair got
  separate all-VSS dummy strips, and the load rows put VDD on their outer columns with dummies tied wholly to VDD.
- **OUTP and OUTN 5.8 % apart.** The CMI trunk ran beside OUTP's trunk with nothing in the mirrored place beside
  OUTN. A VSS shield trunk in that place brings the pair to 0.2 %.
- **Gate straps colliding.** Single-finger strips put the poly contact at another height than multi-finger ones, so
  straps placed from the contact clashed. Straps are placed from the diffusion edge.
- **NBIAS shorted to VSS.** A dummy resistor's strap ran into the cancellation tail's gate strap. The strip moved.
- **Top cell named after its path.** Magic's `save path/cell` names the cell after the path, so the GDS had no cell
  `tia`. The script changes folder before it saves.
- **Degeneration too long for the axis.** At L = 34 the degeneration resistors reached the cancellation tail strip,
  which moved above the axis.
- **Every bench three times slower on the extraction.** With the power-down modes the receiver's sign-off took
  185 CPU minutes on this machine, against a budget of 180 for all three configurations. Magic writes each finger
  as a transistor of its own (153 in the TIA, against 20 in its schematic), and the eye run at tt took 60 s of one
  core on the extraction against about 20 s on the schematic. The receiver and the array now simulate the
  extraction with the fingers that share their nets, model and length merged and the all-one-net dummies dropped,
  every wiring capacitance kept (make extraction). The eye at tt reads 0.880 UI against 0.885 UI (one sampling
  phase) with the same height and supply current, in 20 s.
- **Open-loop offset spread after the merge.** On the merged extraction the open-loop offset spread read 0.26 uA
  to 0.37 uA sigma over the corners, against 0.20 uA to 0.28 uA on Magic's finger-by-finger netlist. The kit's
  mismatch term goes as 1/sqrt(W L) of each instance and is drawn once per instance, so the merged transistor has
  the sigma of its fingers together. The fixed seeds draw other values for a sixth of the instances, and a sigma
  from 20 samples is known only to about 16 %. The figure is reported, and the residual offset stays at 0.015 uA.
- **Power-down switch with one gate strap.** The string's two-finger switch takes one finger's gate contact at the
  top and the other's at the bottom. A first draft joined only the top strap, which would have left one finger's
  gate floating; the PD trunk joins both.

## Measurement code

- **Record refused as "time does not rise".** Without linearize, wrdata's digits can't tell apart the solver's tiny
  steps beside a breakpoint, so time stamps repeat. The long records are linearized onto a 10 ps grid.
- **Window scan too slow.** The power-up record has about 12,000 127-bit windows, and each looped over 800 sampling
  phases. The eye now samples every phase in one interpolation, about 1 ms a window.
- **Drift check voided ss_cold.** Holding 0.02 uA across 889 bits of the acquisition's skew window voided the run at
  ss_cold (0.027 uA). The check uses the eye bench's rule, one pattern period.
- **A true picoampere figure read as a unit slip.** The slow-ramp state error in uA is 1e-6 or less, which signoff
  takes for a missing prefix, so the bench lists it in as_printed.
- **Headroom of an extracted device read -1.2 V.** Magic may name either diffusion the source, so a device of the
  extracted TIA conducted from its netlist drain and showed a negative vds. The margin is |vds| - VDSAT, and a
  diode is recognised by its gate on whichever diffusion acts as the drain.
- **Power-up run stopped on "timestep too small".** With the TIA extracted the long runs took about 16 minutes of one
  core at a 20 ps step bound. 40 ps halved the acquire bench with the same figures within 0.07 us and 0.0003 UI at
  every corner, but in the power-up bench the solver gave up on the supply source during the ramp at every corner.
  The power-up bench kept 20 ps.
- **Power-up and acquisition timed out in CI.** At a fixed 20 ps bound the power-up run made 690,000 time points and
  took 13 minutes of one core alone, and 20 minutes or more with the other sign-off runs sharing the cores, so it hit
  its time-out at every corner on a clean clone. The step count was set by the bound, not by accuracy: the eye bench
  at 20 ps made 16,172 points in 305 ns, one every 19 ps. Both benches now hold the truncation error seven times
  tighter than the default (trtol=1) with a 200 ps bound. On the eye bench that gives 5,396 points and the same width,
  height and skew as 20 ps (0.885 UI, 602 mV, 0.0003 UI). Looser truncation (trtol=2 or 3) and a 40 ps or 80 ps bound
  at the default each lost 0.01 UI to 0.02 UI of eye width. In the long benches trtol=1 gave the 20 ps figures at tt
  (power-up 2.211 us both) and within 0.011 us and 0.0001 UI of 40 ps in the acquisition at ss_cold. At ss_cold the
  power-up reads 3.93 us against 3.79 us at 20 ps. There the eye widens through 0.6 UI slowly and stalls near 0.59 UI
  for about 0.2 us, and the tighter-truncation record reads each window 0.005 UI to 0.015 UI narrower while the eye
  opens (equal from 5.5 us on), which moves the opening by 0.14 us. A power-up run now takes about 4 minutes of one
  core and an acquisition run about 5.5.
- **Power-up record longer than its judgement needs.** The eye opens at most 4.9 us into the record and then widens
  steadily as the loop settles (at tt 0.56 UI at 3 us, 0.80 UI at 4.6 us, 0.88 UI from 8 us on), so the last 4 us of
  the 13 us record added nothing. The record now ends at 10 us, and the post script fails a run whose eye is judged
  open for fewer than 4,000 bits before the end, longer than the slowest loop time constant under data (3.5 us at
  ss_cold).
- **KLU not used.** KLU cut the eye bench's time by about 13 %, but at a 40 ps bound it gave a record whose loop
  state drifted 7.8 uA across the window, where the default solver drifted 0.001 uA. The device evaluation, not the
  matrix solution, takes about 80 % of a time step here, so the solver was left as it is.
- **Analyses ahead of the transient moved a marginal eye.** The first input range deck took the detector bias, the
  steering and the AC response before the eye bench's operating points. The transient then started from another
  solution within tolerance, can_scale at tt read 0.02562 V/uA instead of 0.02628, and the eye at 1 uA peak-to-peak
  read 0.485 UI instead of 0.470 UI. The eye bench's analysis now runs first and unchanged, and the extra analyses
  come after it.
- **Nodes missing after the transient.** The transient's save list hid the nodes that the input range deck's later
  operating point reads, and ngspice voided the run with "RHS invalid". The deck saves every node again before that
  operating point.

## Model and its characterisation

- **Model bandwidth 55 % to 70 % low.** Two real poles fitted freely to the whole closed-loop response, 10 kHz to
  10 GHz, landed near 320 MHz at tt against the transistors' 889 MHz, because the limiter and driver roll off above
  1 GHz much faster than two poles can. Fitting only within 6 dB of the peak brought the error to 1 % to 8 % (8 % at
  ss_hot), too close to the row's 10 %. The poles are now fitted with the -3 dB frequency held at the transistors'
  own and only their ratio free, down to 10 dB below the reference. The fit settles on two equal poles at every corner,
  and the model's own AC reads within 0.11 % of the transistors.
- **Loop pole dragged by the roll-off.** In one fit over the whole band the loop pole moved with the fitted span
  (0.71 MHz to 0.80 MHz at tt), because the misfit above 1 GHz pulled the gain. Fitting the gain and the loop pole
  below 100 MHz alone fixed that, until the fault below.
- **Integrated noise plot not found.** ngspice numbers its plots across the whole run, so after several analyses the
  integrated noise sat in noise6, not noise2. The characterisation reads the plot that the noise analysis leaves
  current.
- **PRBS15 stimulus slow.** ngspice searches a PWL's corners linearly, so the 32,768-corner repeating source took 70 s
  of one core at a 25 ps step bound. An XSPICE file source was faster but sets no breakpoints, and it needed 10 ps to
  agree. The repeating PWL stays, at a 50 ps bound, which gives the same width, skew and wander as 10 ps within
  1e-5 UI and 0.0005 uA.
- **A wrong loop pole voided the model run.** With the integrating capacitors a hundred times too small (the
  integrator_cap_unit fault) the transistors' loop peaks near 18 MHz. The low-band fit put the loop pole at 244 MHz,
  where the model's response has no upper -3 dB point against 20 MHz, and the acquisition judgement refused a record
  whose eye never opens. The run gave no PRBS15 eye, so signoff did not count the fault as caught. The loop pole is
  now the lower -3 dB frequency of the closed-loop response (0.57 MHz to 0.78 MHz on the design, beside the
  stability bench's crossover of 0.61 MHz to 0.76 MHz, and 8 MHz to 13 MHz under the fault). The acquisition and
  eye-long comparisons moved to a bench of their own, model_compare. The fault now closes the model's PRBS15 eye to
  0 UI to 0.3 UI.
- **Comparison bench not run by signoff.** signoff runs only the benches that a row uses, so model_compare was left
  out of the sign-off run. It now carries two stretch rows of the project's: the model's eye on the eye-long bits and
  its acquisition time.

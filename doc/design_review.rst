Design review findings
======================

The plan was reviewed by reading it against the specification before any circuit was drawn, and a second reading
added three more cases (13 to 15). A later review of the first cut as built, and of the plan for the drawn TIA and
the model, added cases 16 to 20, some of them confirmed on the schematic. A review of the plan for the four-channel
array added cases 21 to 25, of which case 21 (the detector model) concerns every bench of the single channel too.
Reviews of the plan for the power-down and loss-of-signal modes and the drawn channel, and of the array as built,
added cases 26 to 39. Other figures in a failing case are hand estimates from those readings. The last column says whether the test or run that covers the case exists in the
project today.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - A passive RC low-pass in the offset loop has no DC gain, so holding 8 uA of cancellation needs a standing
       error that the clipped limiter can only give by widening its ones (0.15 UI to 0.22 UI of pulse-width
       distortion at tt and ss_cold).
     - high
     - The loop integrates: res_high_po arms and cap_mim_m3_1 feedback capacitors around an OTA.
     - Eye rows at every corner; the eye bench prints the rising-minus-falling crossing difference
       (``crossing_skew_ui``, at most 0.03 UI).
     - yes
   * - 2
     - With its gates at the limiter's output common mode the cancellation pair ran in triode, losing signal
       current, adding noise and cutting the loop gain.
     - high
     - The integrator's OTA sets the pair's gate common mode, and every stacked device keeps 0.1 V above VDSAT
       at ss_cold.
     - Offset bench with 8 uA of light, smallest VDS minus VDSAT of the pair and every tail on each sample.
     - yes
   * - 3
     - A common-source TIA leaves its outputs near 0.7 V, which starves the tail of the DC-coupled first limiter
       stage.
     - medium
     - NMOS pair with tail, and a common-mode amplifier that holds the TIA outputs near 1.0 V.
     - The headroom figure of finding 2.
     - yes
   * - 4
     - The eye bench could start from a state the loop would leave under data, and read the eye wider than it
       settles; a failed operating point could also pass as a transient one.
     - high
     - With an integrating loop the DC and data states agree. The eye post script voids the run on a loop drift
       above 0.02 uA across the window or on a transient operating point.
     - Eye post script and its tests (drifting record, transient operating point). ``make eye-long`` against the
       CI eye (doc/eye_long.md).
     - yes. The PRBS15 record is 0.08 UI narrower than the CI eye, more than the 0.03 UI hoped for, because the
       loop follows the long runs of PRBS15; both are above 0.78 UI.
   * - 5
     - A fault with swapped cancellation wiring in the top level cannot move the transimpedance row, and the
       stability bench would never see it. A margin taken from phase alone reads the positive loop as 270 degrees.
     - high
     - The slip is planted inside offset_integrator.spice and aimed at the loop's phase margin. A return ratio
       that is not a real number above 1 at low frequency prints a failing margin.
     - Fault ``integrator_inputs_swapped`` in the sign-off configuration.
     - yes
   * - 6
     - Stage bandwidths added as a root-sum-square overstate the cascade (759 MHz at tt, 640 MHz at ss_hot).
     - medium
     - TIA 1.6 GHz, each limiter stage 3 GHz, driver 2.5 GHz, cancellation pair in the TIA's input budget.
     - ac bench at every corner (at least 700 MHz at ss_hot on the schematic), again with the TIA extracted.
     - yes (709 MHz at ss_hot with the TIA extracted)
   * - 7
     - The proportional loop's numbers did not close, and its low-frequency corner fell outside 0.2 MHz to 1 MHz.
     - medium
     - The loop integrates, with its corner in that window at every corner.
     - Stability bench prints the loop crossover (small signal); ac bench prints Zt at 2 MHz against 20 MHz
       (within 1 dB). The acquire bench prints the loop's time constant under data (0.68 us to 3.5 us). ``make
       corner-grid`` runs both over the 60 crossings of the specification's ranges, where the crossover reaches
       1.21 MHz with low poly and MIM at 0 C (open, in signoff/pending).
     - yes
   * - 8
     - A driver that clips at 1.2 uA referred to the input puts the 250 mV slice in the linear range, where supply
       ripple moves every crossing.
     - medium
     - At least 114 dBOhm small signal at the output. Ripple referred to the input below 0.5 uA, measured dark
       and lit.
     - Supply bench (worse of dark and lit), eye at ss_hot with the ripple on.
     - yes
   * - 9
     - A 30 uA cancellation tail set at tt shrinks to about 21 uA at ss_cold and cannot steer 8 uA of average
       with signal and offset.
     - medium
     - The tail is sized at ss_cold for at least 30 uA.
     - Offset bench with 8 uA of light prints the steered fraction of the half-tail (at most 0.8).
     - yes
   * - 10
     - Transimpedance read at the TIA output falls to 76.9 dBOhm at ff_cold.
     - low
     - The row is read at OUTP minus OUTN, the macro's output.
     - ac bench.
     - yes
   * - 11
     - With a 1 ms ramp at ff_cold VDD is still rising long after it passes 1.71 V, so the bias settles late
       unless it is insensitive to the supply.
     - low
     - The bias current moves less than 5 % between 1.71 V and 1.89 V.
     - Startup bench at every corner with the 1 ms ramp, which also prints the supply sensitivity, and over the
       60 crossings of ``make corner-grid`` (3.9 % at worst, fs with low poly at 100 C).
     - yes
   * - 12
     - A model whose loop filter sits ahead of its tanh shows no standing error under clipping.
     - medium
     - The model's loop senses after the tanh.
     - The model bench's PRBS15 run at every corner, 8,000 settling bits and then one whole period (about 41 us),
       whose eye is the eye_width_prbs15 row. model/receiver.va integrates the sense point after its first tanh.
     - yes
   * - 13
     - A beta multiplier stuck in its zero-current state shows a constant leakage that is settled at once, so the
       start-up figure passes, and DC-based benches still find the conducting state.
     - high
     - The startup bench fails its figure unless the current at the end of the ramp lies within 5 % of the
       conducting operating point and above a stated minimum.
     - Startup bench, and the fault ``startup_terminals_swapped``, whose start-up device never conducts.
     - yes
   * - 14
     - Once the TIA is extracted its loops close inside the cell, so a bench that opens them between
       subcircuits would only ever see the schematic.
     - medium
     - The break nets of both TIA loops are pins of the tia cell (FBP, FBN, CMO, CMI), joined in receiver.spice,
       and the stability bench injects between those pins.
     - Stability bench on the tia cell.
     - yes, on the extracted TIA
   * - 15
     - The integrator OTA's output common-mode loop was not covered by any margin, and a slow oscillation there
       would hide in .op, .ac, .noise and a short eye run.
     - medium
     - Its break nets are pins of offset_integrator (CMO, CMI), and the reported loop margin is the lower of the
       offset loop's and this loop's.
     - Stability bench.
     - yes
   * - 16
     - Once the TIA's layout is simulated, the offset bench's probes of named devices inside the TIA point at devices
       that the extraction renumbers. Each probe is an ngspice error that voids the run, so residual_offset would fail
       at every corner and sample, with the headroom and steering rows.
     - high
     - The offset bench names no device. Headroom comes from ngspice's device table (``show``) over every conducting
       device, read by misty_lens/headroom.py, and steering from the cancellation pair's degeneration voltages
       (SOURCEP, SOURCEN, CANTAIL, labelled in the layout).
     - Offset bench at every corner, on the schematic and with the TIA extracted.
     - yes (run at every corner with the TIA extracted)
   * - 17
     - The integrator OTA gained only about 19, because its common-mode sense resistors loaded its outputs, so
       8 uA of steering left about 9 mV at the limiter output. Confirmed on the schematic: the settled crossing skew
       was -0.039 UI at ss_cold after power-up and -0.067 UI to -0.076 UI on PRBS15.
     - high
     - The OTA has two stages with Miller compensation and gains 387 to 507 over 20 samples at every corner. The
       crossing skew is judged on the acquisition record, where the loop has settled under data.
     - The offset bench prints the OTA's gain at the lit operating point (``ota_dc_gain``, at least 200). The
       acquire bench prints the crossing skew of its last 1,000 bits, and ``make eye-long`` that of the PRBS15
       record.
     - yes
   * - 18
     - The headroom rule failed at ss_hot (0.064 V to 0.081 V on the TIA's tail and loads), and the row left out
       ss_hot, the PMOS loads, the cascodes, the limiter pairs and the integrator.
     - medium
     - Degenerated PMOS sources return the cancellation pair's common-mode current into the TIA inputs, so RF carries
       no DC, and the output common mode is 0.7 of VDD. The row covers every conducting, non-diode device.
     - ``stacked_headroom`` at all four corners on 20 samples, dark and lit, and at the crossed corners
       (doc/crossed_corners.md).
     - yes
   * - 19
     - A model that clipped only at the driver's swing would drive its offset loop about three times too weakly
       under data, because the transistor loop senses la3, which clips at about 0.79 V.
     - medium
     - The model clips at la3's swing where its loop senses, then applies the driver's gain and its own clipping.
     - The model bench fits both swings to DC sweeps of la3 (into the driver and integrator) and of the driver (into
       100 fF), and fails when either differs by more than 10 % from the same level in the whole receiver with its
       loop opened (``la3_swing_error_pct``, ``driver_swing_error_pct``). The model's acquisition after a light step
       is compared with the acquire bench's in the datasheet.
     - yes
   * - 20
     - PRBS15 from the all-ones seed has its only run of 15 ones at bit 32,752, its run of 14 zeros right after the
       wrap and the stretch that moves the baseline most just after that, so a record from bit 0 misses the worst
       wander.
     - medium
     - The transistor eye-long record starts 3,000 bits before the end of the period. The model runs a whole period
       after settling.
     - tests/test_prbs.py checks that the judged PRBS15 window holds both runs and the peak of the low-passed
       disparity for loop time constants of 100 to 1,000 bits. ``make eye-long`` at tt and ss_hot. The model
       bench judges one whole period after 8,000 settling bits, which tests/test_model.py checks.
     - yes
   * - 21
     - The detector model's current sources were controlled by the optical node against the model's own VSS pin, at
       80.4 mA/V, so any movement of the on-chip VSS read as light (1 mV is 80 uA). The single-channel benches tie
       VSS to ground, which hid it. Behind the array's package, 5 mV of DC drop would read as -418 uA and rail every
       offset loop.
     - high
     - Both sources are controlled by the optical node against the bench's ground (node 0). Their current and their
       60 fF still hang from the rails of the tile, so the photocurrent returns through the package as in silicon.
     - tests/test_detector.py lifts the detectors' VSS by 10 mV with 8 uA of light and finds both photocurrents
       unchanged within 0.1 nA (the old model gave -796 uA). On the new model the eye bench at tt gave the old
       figures to the last digit (0.885 UI, 601.92 mV, 0.00033 UI of skew), and 0.865 UI at ss_hot as before.
     - yes
   * - 22
     - A 1 ms ramp of the whole array with the 100 MHz ripple needs about 2 million time steps, over 30 minutes a
       corner. Judging each bias branch against its typical current also fails by design at ss_cold, where the
       constant-gm core gives 0.7 of typical.
     - high
     - The array_startup bench runs shared_bias with each channel's own bias load (its NBIAS diode and bypass from
       channel.spice, its tails lumped into one device) behind the package and the array's rails, ripple off, on
       1 us and 1 ms ramps. Each branch settles against its own final value, and the spread is taken against the
       mean of the four. The whole array is never powered up with data in CI.
     - ``array_bias_startup`` and ``array_branch_spread`` at every corner (the spread on 20 mismatch samples), 3 s to
       13 s of one core a run, and the fault ``branch_gate_on_drain``, one branch with its gate on its own drain.
     - yes
   * - 23
     - A crosstalk sweep that stops at 1 GHz misses the package resonance. 8 pF of undamped decoupling with the
       2 nH bond-wire loop resonates near 1.3 GHz and was estimated to give -27 dB to -34 dB of crosstalk there.
     - medium
     - Each tile carries 25 pF of MIM decoupling behind 34 ohm of poly (100 pF and 8.5 ohm in all, about 1.9 times
       sqrt(L/C)), so the rail impedance rises to a plateau of 7 ohm to 9 ohm and has no resonance up to 3 GHz. The
       sweep runs from 1 MHz to 3 GHz.
     - ``array_crosstalk`` at every corner prints the worst pair and frequency, the adjacent and far pairs, the rail
       impedance from every tile and how far it falls back after its largest value (``array_rail_peaking``, at most
       3 dB). On a scratch copy with an undamped 8 pF the rail peaked at 49 ohm near 1 GHz and fell 19.6 dB, but the
       crosstalk read only -52.5 dB, because the aggressor's own chain draws part of the photocurrent back from its
       rails in that band.
     - yes
   * - 24
     - Aggressors that send the victim's own pattern a fraction of a bit late hold the victim's bit for most of each
       bit, so crosstalk adds in phase and can widen the eye, and one fixed phase puts every glitch at one sampling
       point.
     - medium
     - Channel 1, which has two neighbours, sends the eye bench's pattern. Channels 0, 2 and 3 send it shifted by 32,
       64 and 96 bits, channel 2 inverted. At ss_hot the aggressors also start 0.25, 0.5 and 0.75 UI late.
     - ``array_eye`` at every corner (every channel judged against its own bits) and
       ``array_eye_width_late_aggressors`` at ss_hot.
     - yes
   * - 25
     - With the pads at one end and 20 um rails the far tile would lose about 22 mV a rail at ss_hot on top of the
       pads' drop, and the TIA's levels follow the local supply, while the array's rows checked no headroom.
     - medium
     - The pads sit in the middle and the rails are 40 um of met5, about 3 mV a rail to the far tile at ss_hot. The
       package alone still takes 10 mV of supply, so with the receiver's full bias current the cancellation pair's
       input sources kept 0.096 V over VDSAT on one of 20 mismatch samples at ss_hot. Each shared_bias branch is
       61/64 of the receiver's bias output (95 uA at tt), which gives 0.113 V.
     - ``array_offset`` on every channel at ss_hot and ss_cold, dark and lit, 20 mismatch samples:
       ``array_headroom``, ``array_steered_fraction`` and ``array_rail_drop`` (at most 10 mV).
     - yes
   * - 26
     - A squelch tied to the loss-of-signal flag would be on in every dark bench (ac, the dark half of supply, the
       residual offset and the model's closed-loop characterisation), where a steered driver has no gain or reads its
       squelch level as 0.43 uA to 0.69 uA of offset.
     - high
     - Squelch is a mode of its own behind an input SQUELCH, held low in every bench of a specification row and in
       the model bench. Its row asks for at most -125 mV, the eye's slice.
     - Every specification bench and the model bench with SQUELCH low; ``los_squelch`` in los_step with it high
       (OUTN - OUTP at least 125 mV once LOS has been high 50 ns).
     - yes
   * - 27
     - Power-down clamps on the bias core fight its start-up: with ngate low the pull-up lifts the kick node and XM10
       carries about 120 uA from the pgate clamp into the ngate clamp, or restarts the core. The reference strings
       draw about 10 uA. In the array a NOR of the PD pins cannot tell one channel down from four.
     - high
     - PD turns the start-up's pull-up off (its gate on PD), clamps pgate, ngate, kick and NBIAS, and opens a series
       PMOS at the top of the TIA's and the integrator's reference strings. The array's core is enabled by a
       four-input NAND of PD0 to PD3, and a downed channel steers its branch into a dummy diode.
     - ``power_down_current`` (at most 2 uA at tt), ``power_down_leakage`` (at most 0.2 uA at every corner),
       ``power_down_outputs`` and ``wake_time`` at every corner, with the fault ``startup_pullup_on``; the array's
       ``array_pd_live_current_change`` with one, three and four channels down.
     - yes
   * - 28
     - A loss-of-signal threshold referred to the constant-gm bias spreads 0.7 to 1.65 of typical, and with the
       chain's offset no threshold meets the rows at 3 sigma.
     - medium
     - The flag reads the data's amplitude (case 34). A fraction of VDD fell at 1.71 V, where the chain's gain is
       highest (case 36), so the threshold is a ratio of res_high_po units times NBIAS, which holds 0.80 V to 0.82 V
       over the corners, applied through a replica of the detector.
     - ``los_assert_level``, ``los_deassert_level`` and ``los_hysteresis`` in los_levels on 20 samples at every
       corner.
     - yes (the two level rows are open in signoff/pending)
   * - 29
     - Stepped operating points cannot show a hysteresis, because each ngspice op starts afresh (a toy trigger
       returned its unstable midpoint from either side).
     - medium
     - los_levels takes the comparator's trip levels from ramps of its input up and down. Under the simulator's
       compatibility mode every .dc point fell back to gmin stepping and lost the state, so the ramps are one slow
       transient (3.8 us, about 10 s of one core a sample), which keeps it.
     - ``los_hysteresis`` with the fault ``los_feedback_inverted``; the run time in make check's CPU minutes.
     - yes
   * - 30
     - Arms that track the degeneration cannot move the offset loop's crossover, which goes as 1/(R_poly C_MIM)
       under constant-gm bias; the recorded attempt with 1.8 Mohm arms met the grid but the acquire record was too
       short for its time constant.
     - medium
     - The third attempt is the 1.8 Mohm arms with a 15 us acquire record, then eye-long and the model's loop pole
       again.
     - corner-grid with every cell extracted; acquire and eye-long at every corner.
     - no, grid_loop_crossover stands in signoff/pending
   * - 31
     - Once a cell other than the TIA is drawn, every bench simulates its unpatched extraction, so a fault patched
       into its schematic alone moves no figure; per-cell Makefile rules that start by deleting build/layout would
       delete each other's GDS.
     - high
     - A slip in a drawn cell is patched into its schematic and its layout script together, with build = "make
       layout", and must still pass LVS; a wiring slip between cells moves to a parent that stays a schematic. One
       Makefile rule builds every GDS.
     - Every fault caught with its cell drawn.
     - no, only the TIA is drawn; its fault resistor_length patches its layout script
   * - 32
     - make check started 5 + 3 + 1 simulations at once whatever the machine, so on two cores an acquire run passed
       its 20-minute time-out, and the modes and drawn cells add CPU time to a sign-off of about 145 CPU minutes.
     - high
     - make check runs the configurations in turn, small ones first, each on every core that nproc gives, and prints
       each one's wall time and CPU minutes (signoff and every process it waited for) with their sum, which must
       stay under 180. Each bench added comes with a saving that keeps every row.
     - make check's own output; ``taskset -c 0,1 make -n check`` shows the jobs a two-core machine gets.
     - yes
   * - 33
     - The series PMOS of a reference string and a channel's steering switch conduct in triode with a few
       millivolts across them, which the headroom judge read as starved devices (about -0.7 V of margin), and a
       string switch of more than about 3.8 kohm in the integrator would take the cancellation tail's last 8 mV at
       ss_hot.
     - medium
     - The judge recognises a switch by its voltages alone (gate within 50 mV of the far rail, counted from the
       body's rail, and at most 50 mV across it) and reports its drop apart. The integrator's string switch is
       W = 8 um, L = 0.15 um, under 1 kohm at ss_hot.
     - tests/test_headroom.py (switches found, a starved device at the rail still judged, a supply at which the
       switches' gates are off the rail); ``stacked_headroom``, ``array_headroom`` and the reported ``switch_drop``.
     - yes
   * - 34
     - A flag on the average light would read it from the loop's steering, which carries the whole chain's offset
       (0.49 uA to 0.67 uA sigma dark, measured on 20 schematic samples), so no threshold between 0.25 uA and 4 uA
       survives 3 sigma.
     - medium
     - The flag reads the data's amplitude on la2's outputs, after the loop has removed the DC; the offset bench
       reports the dark steering on every sample.
     - ``dark_steering`` (reported) in the offset bench on 20 samples at every corner; los_levels.
     - yes
   * - 35
     - An array eye run with one aggressor's PD toggling would be voided by its own judge, which raises on any
       channel's drift, and cutting a branch would take about 1 pC from the core's gate, a 15 % to 25 % step on the
       live branches.
     - medium
     - A downed channel steers its branch into a dummy diode to its own VSS, so the branch stays saturated. The deck
       names the toggled channel, and the judge leaves it out of the width, checks that its output goes quiet, and
       judges the live channels' drift before the toggle.
     - ``array_eye_width_pd_toggle`` at ss_hot.
     - yes
   * - 36
     - The specification's ripple enters through the upper detector's 60 fF as 0.36 uA peak, which a full-wave
       detector reads as about 0.5 uA peak-to-peak of data, so a threshold just above 0.5 uA passes benches without
       ripple and never asserts in the dark beside switching logic.
     - high
     - The assert level sits above the ripple's reading at the corner of highest gain, with a detector that
       rectifies linearly (a source-coupled pair in weak inversion after a pre-amplifier) and a reference that does
       not follow VDD; every loss-of-signal case runs with the ripple on.
     - los_levels (the dark and 0.5 uA corrections from PRBS7 transients with ripple) and los_step.
     - yes (the two level rows are open in signoff/pending)
   * - 37
     - One DC level is not the data's reading: la2 keeps la3's input offset, so +i and -i read differently, and the
       data's transitions and la2's bandwidth lower a full-wave average of PRBS7 below the DC level.
     - high
     - Each sample's transfer is the average of both signs with the comparator's input opened; the comparator's trip
       levels come from its own input's ramps; a 300 ns PRBS7 transient with ripple at every corner (dark, 0.5 uA
       and 2 uA) corrects the transfer. The corrections sit in benches/los_correction.csv, written by
       ``make los-correction``, and ``los_correction_current`` checks them against a fresh run at every corner.
     - los_levels, los_waveform and ``los_correction_current``.
     - yes
   * - 38
     - While the loop slews its error clips la2, which the detector reads as full amplitude, so LOS would fall and
       squelch release for the slew, and for good in overload; a de-assert case with light and data returning together
       passes without data.
     - medium
     - A window comparator on a 300 ns average of la3's output holds LOS high while the loop is unsettled, with break
       pins in receiver_core, and LOS falls only after its conditions have held 0.6 us to 0.9 us.
     - ``los_light_without_data`` (no time low while the light comes on without data) and ``los_step_deassert``
       with the loop settled, in los_step.
     - yes
   * - 39
     - In power-down the flag's currents stop and nothing sets the comparator's output, so the LOS and squelch gates
       can sit mid-rail and draw tens of uA, and the flag's reference string has no switch.
     - medium
     - PD forces LOS high and the detector's average to VSS, clamps every comparator's output and mirror, opens the
       rectifiers' drains and the flag's reference supply, and turns the reference's OTA off.
     - ``power_down_los`` and ``power_down_current`` and ``power_down_leakage`` with SQUELCH low and high.
     - yes

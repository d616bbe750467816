Design review
=============

The architecture of the modulator was reviewed before any circuit was designed. The reviewers had no part in the plan and worked from the specification and the plan alone. Each finding below was shown with a failing case, by hand calculation, by runs of the ideal loop equations or by single-device sweeps of sg13_hv. No requirement was eased. The fixes are written into *DonDualBias architecture* (sections Loop, Modes and bias, Budgets, Verification and CPU budget).

Findings R1 to R13 come from that review. S1 and S2 were found after it and are kept here in the same form.

A finding is serious when it would let a failing design pass, or leave a row of the specification unmeasurable. A minor finding costs margin or accuracy. A covering bench that is not built yet stands as a pending row until it is.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 6 28 22

   * - 
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The noise bench referred OTA noise through the wrong path.
     - In φ2 the input switches are open, so referral to INP has almost no gain. Referred through the reference path, OTA1 noise grows by (Ci1 + Cs1 + Cp)/Cs1, about 6.2, and a 30 µV flicker term reads 186 µV against the 50 µV limit.
     - serious
     - The noise figure is the root sum of OTA1's input-referred noise from 1 Hz to the band edge, 4kT/(Cs1·OSR) and the sampled OTA thermal noise. OTA noise reaches the modulator input 1:1, as its offset does.
     - noise_fast and noise_slow at every corner, with the deck's referral check from a known source at the OTA input.
   * - R2
     - The AC and noise decks had no DC operating point.
     - The OTA inputs and the SC CMFB are set by charge alone. At ff_hot an off PMOS switch leaks about 2 pA per diffusion, which moves a CMC held by 1 TΩ by volts and cuts off the input pair.
     - serious
     - The integrator is settled in a transient, each charge-set node is then held at its settled value through an element that conducts only at DC, and no figures are printed when the operating-point common modes are more than 5 mV off.
     - The operating-point common-mode check in every AC and noise deck (ota1, ota2, noise), at ff_hot in particular.
   * - R3
     - The start-up bench needed ideal stand-ins, and its two initial states were one.
     - A bench of int1, int2, cmfb and clkgen alone needs ideal IREF and DAC-select sources. Charge forced on CMC at VDD = 0 is clamped to about ±0.5 V by forward-biased diffusions.
     - serious
     - Start-up runs on the whole dsm in each mode, from CMC 0.5 V above and below its settled value with the outputs offset the other way, and after a brown-out to 1 V for 1 µs.
     - The start-up bench on the whole modulator with both CMFB charge states and a brown-out (startup_fast, startup_slow).
   * - R4
     - The CPU budget did not close.
     - At 4.2 µs per PSP evaluation, 250 devices and 350 to 500 timepoints per clock cost 1.0 to 1.5 s per clock. One model bench would take 20 to 28 minutes of a 30-minute bench limit.
     - serious
     - A 32-clock run is timed in each mode and the budget restated in timepoints. The step limit scales with the clock period, the model is split into an SNDR bench and an agreement bench, toggle and agreement get 60 minutes, and faults go on short benches.
     - The timing bench (32 clocks of the whole modulator in each mode, kept in *Timing record*), and the wall time of every CI run.
   * - R5
     - The dc bench had no decimated output for its second input.
     - With 200 clocks per input and windows that begin 64 clocks after a change, a decimate-by-64 grid aligned to the run start has no judged window at -0.5 FS, so err_neg_pct is missing.
     - serious
     - Every window position is judged, over all 64 decimation phases.
     - Every sinc2 window position judged in dc_fast and dc_slow at every corner, and the measurement tests with known bitstreams.
   * - R6
     - SQNR depended on the tone.
     - With Cs2 also serving as the second DAC capacitor, the ideal loop gives 87.4 to 94.8 dB for a -6 dBFS tone.
     - minor
     - A separate Cd2 = 0.4·Cs2 restores the Boser-Wooley scaling, with 99.1 to 100.3 dB over bins 31 to 509.
     - model_sndr_fast and model_sndr_slow, and a model test with ideal parameters that reproduces the ideal SQNR.
   * - R7
     - The shunt across the bench bias current was too low.
     - A 10 MΩ shunt carries about 0.25 µA, which adds 21 to 30% to every bias current and puts slow-scan power at 27 µW against the 30 µW stretch.
     - minor
     - The shunt is 1 GΩ.
     - power_fast and power_slow.
   * - R8
     - The slow-scan OTA floors did not follow from the mode ratios.
     - Slew scales by 16 and GBW by about 9.4 between the modes. Weak-inversion gm/ID falls when hot, so the worst slow-scan GBW is at ss, 85 °C with wcs capacitors, which no corner covers.
     - minor
     - The floors are 1.05 MHz and 0.3 V/µs at every corner, and that crossing is added to the runs outside CI.
     - GBW and slew printed by the OTA benches, and the crossing record.
   * - R9
     - The DC error budget was low.
     - One sinc2 window carries up to 0.19% FS of pattern error at -0.5 FS, and 66 dB of gain adds 2.2 mV, so less than 0.1% error up to 0.9 FS could not hold.
     - minor
     - The budget is restated at 12.3 to 14.1 mV of the 15 mV allowed, and the DC range at ±0.75 FS.
     - The dc rows and the mismatch rows.
   * - R10
     - Agreement judged window by window absorbed the pattern error.
     - Two independent bit patterns for the same input differ by up to 0.29% FS in a single window.
     - minor
     - The agreement compares the means of the judged windows.
     - model_agreement, and the measurement test of the segment mean.
   * - R11
     - Slow-scan OSR is 250, not 256.
     - The sinc3 output rate in slow-scan mode is 976.6 Hz, so its words cover 488 Hz of the 500 Hz band.
     - minor
     - SNDR and noise are computed over the full 500 Hz from the bitstream, kT/C uses OSR 250, and the datasheet states the 488 Hz.
     - model_sndr_slow and noise_slow.
   * - R12
     - The toggle bench left the order of the MODE and clock changes open.
     - A toggle with the benign order can pass while the other order fails.
     - minor
     - Each direction runs the riskier order, with the MODE edge in the middle of φ2.
     - toggle_to_slow and toggle_to_fast.
   * - R13
     - A model with linear gain and a .noise density could not show the stretch limits.
     - Distortion at 84 dB needs the gain held over the output swing, the model's noise must be a per-sample variance, and a 2^18-clock fast-scan record cannot resolve flicker below 16 Hz.
     - minor
     - The model takes gain against swing, per-sample noise and flicker density, and runs 2^20 clocks in fast-scan mode.
     - model_sndr_fast_stretch and the model's own tests.
   * - S1
     - The dc benches judged only 10 window positions per input.
     - Each DC input lasted 200 clocks. After 64 clocks of settling and a 127-bit window, 10 positions were left, too few to see the pattern error of all 64 phases.
     - serious
     - Each input is held for at least 256 clocks, and the measurement fails when fewer than 64 positions are judged.
     - dc_fast and dc_slow with the project's own rows on positions_pos and positions_neg at every corner and mismatch sample, and the measurement tests (a run with 200-clock inputs must fail).
   * - S2
     - The SNDR tone was not fixed.
     - A free tone can put a harmonic above the band edge, where SNDR does not count it. A 1.5 kHz tone in fast-scan mode has its third harmonic at 4.5 kHz, outside the 4 kHz band.
     - serious
     - A coherent tone below one fifth of the band in each mode, with every in-band harmonic counted. Not applied yet, because the model bench is not built.
     - model_sndr_fast and model_sndr_slow, once the model bench exists.

Findings on the first built modulator
-------------------------------------

R14 to R18 come from reading the netlists and waveforms of the first built modulator and rerunning its decks.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 6 28 22

   * -
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - Cd2 took back in φ1 the charge it gave in φ2.
     - tt, fast-scan, +0.25 FS: with Cd2's top plates on int2's summing nodes, x2 stepped by ±0.118 V in every φ1, both integrators railed and the worst sinc2 window was 6.0 to 7.1% FS.
     - serious
     - Cd2's top plates sit on Cs2's switched top plates (VCM in φ1, the summing node in φ2), so Cd2 is emptied in φ1 and gives its charge only in φ2.
     - The loop bench, which fits a1, a2 and b2 from the integrator outputs of the whole modulator in each mode and checks that x2 holds still in φ1 (the project's own rows loop_a1_fast to loop_x2_hold_slow at tt in the sign-off configuration), and the dc rows.
   * - R15
     - The transient step control was blind and its integration method rang.
     - Every whole-modulator run stopped with "timestep too small" before its judged windows. The default chgtol ignored the charge of most nodes, and the trapezoidal rule left the femtosecond internal nodes of the MOS models ringing.
     - serious
     - ``method=gear chgtol=1e-15 rshunt=1e11 vntol=1e-5 abstol=1e-12 reltol=1e-3`` at the default trtol, in the configuration's SPICE options. Clock sources with a breakpoint every 0.25 ns of each 2 ns edge, and the same for the toggle bench's MODE edges, since the stops of the run of commit 4adbd9b came from Newton restarting at a rejected step's solution far past the clock generator's input threshold (*Design failures*, Newton restarted from a rejected step). A comparator output latch of cross-coupled inverters overpowered by the set and clear pull-downs, with no stacked node, since the stop of the run of commit 0f879c4 came at a decision of the old latch, where Newton failed in its inverters, and at its first decision Newton had circled on its stacked node, which floats while both gates are low (same record).
     - Every whole-modulator run of the sign-off at every corner and sample reaching its end. In the sign-off run of commit 4adbd9b 18 of the 20 reached their ends. In the run of commit 0f879c4, with the new clock source, 19 of the 20 did, dc_fast at ss_cold and toggle at tt among them; dc_slow at tt stopped at a comparator decision (same record). In the run of commit 0906263, with the new output latch and the start-up bench's 12.2 ns slow-scan limit, all 20 reached their ends and dc_slow, dc_slow_tt and power_slow are met.
   * - R16
     - Power-up passed through latch resolution on kinked bench sources.
     - Slow-scan mismatch samples at tt stopped 0.8 to 1.1 µs into the supply ramp, near VDD = 0.55 V.
     - serious
     - Smooth bench sources (a tanh bias sink, counted pulse trains for the toggle clock), and steps of at most 12.2 ns, the fast-scan limit, through the start-up bench's supply ramp and brown-out, whose ss_cold ramp stopped with 25 ns steps once the comparator's output latch had no stacked node (*Design failures*, Start-up ramp through the output latch). Elsewhere the step limit is a fortieth of the clock period in both modes (*Design failures*, Sign-off past CI's time limit). A preference capacitor on the comparator's SR latch only moved the stop to another sample (*Design failures*). The dc, toggle, loop and timing benches start at full supply with the SR latch set, and the start-up bench keeps the ramp.
     - The dc_slow runs at every corner and sample, whose supply ramps now reach their ends, and the start-up bench, which keeps the ramp. Stops later in a run came from regenerative events and from a netlist whose line order changed with every build (*Design failures*, Stops at regenerative events). The dc, toggle, loop and timing benches no longer pass through a ramp, and in the sign-off run of commit 4adbd9b no run stopped before its first clock. In the run of commit 5e3717b the start-up ramp at ss_cold stopped at VDD = 0.90 V with the new output latch (*Design failures*, Start-up ramp through the output latch); in that of commit 0906263, with the 12.2 ns limit, every start-up run reached its end.
   * - R17
     - The CPU budget did not close.
     - The benches as first built needed about 16,000 clocks at 3.8 s each, two hours on 8 cores.
     - serious
     - Fewer events per clock edge (R18), judged windows from 8 clocks after each input step as the measured step response allows, the extracted OTA's fingers merged back into one device each, and the timing record.
     - *Timing record*: 89 minutes for the whole CI of commit 4adbd9b on 8 cores and 113 minutes for that of commit 0f879c4 (a diagnostic run beside it), and 86 minutes for that of commit 0906263 with runs of its own beside it (78.5 for 5e3717b), within the 120-minute limit and far above the 30-minute aim.
   * - R18
     - The clock generator drove floating nodes far beyond the rails.
     - Its NOR stacks of long-channel PMOS and its long-channel delay inverters swung internal nodes from -4.8 V to +4.0 V at tt, and the ff_hot dc_fast run stopped on such an edge.
     - serious
     - A non-overlap generator of short-channel gates whose delay is set by a few loaded stages, with no middle node left floating.
     - The clock-generator bench, which prints the non-overlap and the largest excursion of any internal node beyond the rails at each corner, and the dc_fast run at ff_hot reaching its end.

Findings on the corners landing
-------------------------------

R19 to R25 come from reading the landed configuration, the sign-off tool's source and the timing record, and from running the int1 sign-off and two whole-modulator runs on a clean clone.
S3 was found when a later landing's CI was stopped at its limit, and is kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 6 28 22

   * -
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R19
     - The rest of the specification would push CI against its limit.
     - The landed CI took 83 to 86 minutes on 8 cores. The three toggle runs started last by row order and left five cores idle for the last 20 minutes, and a separate agreement bench would have added six whole-modulator runs (about 7,800 CPU seconds).
     - serious
     - The locked rows stand longest run first, the dc runs print the agreement themselves (model_agreement_fast and model_agreement_slow on dc_fast.gap_pct and dc_slow.gap_pct), and the two configurations run side by side.
     - *Timing record*: the CI of commit 1b8f0bf took 98 minutes on 8 cores with other simulations beside it for its first hour; a run with nothing beside it was not made.
   * - R20
     - The loop, clock-generator and position goals were 'tool:' rows.
     - A goal in a configuration of kind models sees only the figures of specification rows, so fifteen goals were judged by a make target of the project's own and listed as tool faults.
     - minor
     - The project's own rows in the sign-off configuration: loop coefficients and the hold of x2 at tt, the clock generator's excursion and non-overlap at every corner, and the judged positions of both dc inputs at every corner and mismatch sample. The goals target is gone.
     - The sign-off run, which runs and judges those rows.
   * - R21
     - The drawn integrator was simulated after extraction only for its input capacitance.
     - In φ1 each input sees only Cs1, whose top plates sit on VCM, so a drawn int1 with its Ci1 halves crossed would pass every row of its configuration.
     - serious
     - A transient of the extracted int1 with OTA1 biased, bench phases through real edges and the Cs2 load, 32 clocks in each mode with the DAC alternating. It prints the per-clock gain (0.2 within 3%) and the settling of the output at the end of φ2 at every corner.
     - The int1 configuration's clock bench rows (gain, settling and output common mode in each mode) at every corner, and its planted layout faults, a left-out Cs1 unit and the Ci1 halves crossed, the second caught by gain_fast with every input-capacitance row passing.
   * - R22
     - The model part of a dc run could void its met transistor rows.
     - A command bench is one run, so a time-out or an error line in the model part would take err_pct, power_uw and the positions with it.
     - serious
     - The transistor deck's output is passed on and its figures printed first. The model part runs after it under its own limit of 900 s, with its logs in the run folder, and where it stops the run prints one line naming the stop and no gap_pct.
     - The dc rows and the agreement rows in the sign-off run of commit 1b8f0bf, where the model part took about 90 s of each nominal dc run and printed gap_pct at every corner, and the timing record.
   * - R23
     - The agreement rows would pass with the ideal loop equations in place of the model.
     - The transistors' windows lie within 0.15% FS and the ideal loop's pattern error within 0.19% FS, so an ideal model lands within 0.34% FS of the transistors, inside the 0.5% FS limit.
     - serious
     - The dc decks also save x1 and x2, and at each nominal run the model replays the transistors' own inputs, decisions and states one clock at a time with its noise off. The run prints increment_gap_mv, the rms difference of the next x1 and x2 of model and transistors, which the project's own rows bound.
     - increment_gap_fast and increment_gap_slow at every corner (0.23 to 0.32 mV in the sign-off run of commit 1b8f0bf, where a model with 3 mV of OTA1 offset gave 0.63 to 0.65 mV at tt and one with the slow-scan time constant in fast-scan mode 128 mV), and the model's tests with a known offset.
   * - R24
     - A command bench loses checks that the sign-off applies to a plain deck.
     - A block bench that measures each mode in turn keeps the fast-scan GBW when the slow-scan measure fails, and the model would run slow-scan mode with ten times its GBW.
     - serious
     - Every block bench unlets each measured name before its measure, and the command fails when a name is missing afterwards. The dc runs' command fails on an initial condition on a missing node, an analysis at another temperature or a failed measure in its ngspice log.
     - The block benches' own failure in the sign-off run, and the tests of the deck reader.
   * - R25
     - The CPU schedule left out the block benches and the fault stage, and CI cannot finish on fewer cores.
     - The measured runs add up to about 31,000 CPU seconds, so on 2 cores CI needs over four hours and is stopped with no verdict.
     - minor
     - Lean block benches of the OTA and the comparator alone, the int1 configuration beside the models configuration, the block benches and the fault stage in the timing record, and ``.ci/run`` stops at once with a plain message on a machine with fewer than 8 cores.
     - *Timing record*.
   * - S3
     - The sign-off did not end within CI's 120 minutes.
     - The CI run of commit 116b1fe was stopped at 7,200 s. On the machine of that run a clock cost about half again the recorded CPU seconds, and dc_slow, start-up and a dc_fast mismatch sample, which the row order runs one after another, came to about two hours.
     - serious
     - KLU for the whole-modulator decks, a fortieth of the period as the slow-scan step limit outside the start-up ramp and brown-out, dc windows judged from 8 clocks after each input step and 32 after the clock starts, the fast-bias run at the nominal tt run alone, a 32-clock lead in the toggle bench, the unit tests beside the sign-off and longer bench time-outs. No circuit or tolerance of the sign-off changed. These cut about a seventh of the CPU, and on that machine about a fifth more must go. ``trtol=10`` would cut another eighth but has not run at every corner, and ``trtol=14`` still stops the start-up deck at tt.
     - *Timing record*: the CI of commit e15b187 ended SIGNOFF PASS after 140 minutes on the machine used, and the CI of commit 5c78b21, with the same benches, after 89 minutes on a machine where a clock costs two thirds as much. The finding stays open for machines of the slower kind.

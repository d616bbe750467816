Design failures
===============

Each entry is a failure met while the modulator was brought up, with its cause and the fix now in the design or the benches.

Operating point of the whole modulator
--------------------------------------

``.op`` of the modulator failed (gmin and source stepping, then the transient operating point), because both OTA input pairs, both CMC nodes and the CMFB capacitor plates are set by charge alone and have no DC path.
The whole-circuit benches therefore power up from zero: VDD and VDDD ramp in 5 us, the bench references follow VDD, and the transient starts with ``uic``.
This is also the start-up the chip sees.

Poly resistors stall the transient
----------------------------------

With rppd resistors in the clock generator (the non-overlap delay) and in the OTA (the Miller nulling resistor), ngspice stopped with "timestep too small, trouble with node vcm" a few clocks into every modulator run, at both clock rates.
The same netlist with those resistors replaced by ideal ones ran through, so the kit's rppd model (r3_cmc) is the trigger.
The OTA's nulling resistor is now a complementary MOS pair in triode (15 to 30 kohm over swing and corners).
The clock generator's non-overlap delay then became the slow charge of each NOR output through a long series PMOS pair, which later failed in its own way (see *Clock generator beyond the rails*).

Milliohm resistors in the benches
---------------------------------

A 1 mohm resistor in series with the OTA input (the noise bench's known source at its idle value) and 1 mohm hold resistors made the AC fixture's transient stop with "timestep too small" at about 6 us.
Both are 1 ohm now, whose noise is negligible against the OTA's.

Reference nets without wire load
--------------------------------

Even with the poly resistors gone, about half of the runs stopped with "timestep too small, trouble with node vcm" at random points, during the supply ramp or hundreds of clocks in, with any ``trtol`` from 7 to 30 and with a 1 ohm source in place of the 100 ohm one.
The bench drives VCM through 100 ohm, and on chip that net carried only the junctions of its switches, so with every switch open it was a node of a few picoseconds.
VCM, REFP and REFN now carry their estimated wire loads of 80 fF each in dsm (the input, clock, mode and bias nets got theirs too).
That was missing anyway, but it did not cure the failures: one sample ran past the point where it had stopped, while other runs still stopped (see the solver tolerance below).

Solver tolerance
----------------

At the default ``reltol=1e-3``, and equally with ``reltol=1e-4`` and any ``trtol`` from 7 to 30, most modulator runs stopped with "timestep too small" (always reported at node vcm) somewhere in the supply ramp or at a clock edge, often hundreds of clocks in.
Changes to the bench (plain sources for the references, 10 pF on VCM, an ideal bias source, a clock without breakpoints) moved the failure but never removed it.
A 100 Gohm shunt from every node to ground (``rshunt=1e11``) with ``reltol=1e-3 vntol=1e-5 abstol=1e-12``, as suggested in the IHP Open PDK issue thread "SG13G2_IOPad ngspice transient trouble with diode instance", ran a slow-scan sample past the clock edge where it had stopped, with 40 % fewer time points than ``reltol=1e-4``.
Every bench runs with these options.
The shunt leaks about 17 pA from a node at VCM, which the loop sees as an input offset of 66 uV in slow-scan mode and 8 uV in fast-scan mode.

Holding the charge-set nodes for AC and noise
---------------------------------------------

Holding CMC at a fixed value left the output common mode undefined at DC, because the common-mode gain from CMC to the outputs is about 100 dB.
Holding the OTA inputs at fixed values rails the outputs for the same reason.
The AC and noise benches now tie each OTA input at DC to the output it is fed back from, and CMC to the output common mode, each through an inductor and a source set to the settled difference.
During the settling transient the hold path is open (a 1e15 ohm series resistor), so it does not disturb the switched-capacitor operation.

Leakage noise on the held summing node
--------------------------------------

At 85 C, ``.noise`` on the held phase-2 network shows 15 to 20 uV/rtHz at 1 Hz with a 1/f^2 slope.
This is junction-leakage shot noise of the switches integrating on the virtual ground, which the sampled loop converts to a white term of about i/(Cs1 fs), some nV/rtHz.
The noise estimate keeps the held-network figure, so it is pessimistic at low frequency.

Second-integrator DAC capacitor on the summing node
---------------------------------------------------

With Cd2's top plates wired to int2's summing nodes, Cd2 gave its charge in φ2 and took it back in φ1, when its bottom plates returned to VCM.
The inner DAC path of the loop vanished over each cycle, x2 stepped by about 0.12 V in every φ1, both integrators railed and the sinc2 error reached 6 to 7% FS.
Cd2's top plates now sit on Cs2's switched top-plate nodes, so Cd2 is emptied in φ1 with both plates at VCM and delivers its charge only in φ2.

Slow-scan supply ramp
---------------------

With the step limit at a fortieth of the clock period (100 ns in slow-scan mode), some mismatch samples of dc_slow at tt stopped with "timestep too small" 0.83 us into the 5 us supply ramp, at VDD = 0.55 V.
The waveforms up to the stop show no single culprit: the clock generator's input inverters, the mode inverters of the bias cell, the DAC select gates and the comparator all start to gain at that supply and move together, and the last accepted step was 56 ns long.
The same sample ran through with a step limit of 25 or 50 ns, and with a larger ``trtol`` (a diagnostic only, since the step control must stay as it is).
A 14 fF capacitor on DB as a power-up preference of the comparator's SR latch carried the failing sample through, but moved the stop to another sample, so it was not kept.
The slow-scan benches now limit the step to 25 ns (a 160th of the period).
The supply ramp and seven clocks of dc_slow then ran to their ends at tt with all four mismatch samples and at ss_cold and ff_hot, at 22% more time points.

The ramp stops came back with the OTA of the third start-up attempt (Common-mode latch after the low kick): in the sign-off run of commit be2b525, mismatch sample 4 of dc_slow at tt stopped 1.196 us into the ramp, at VDD = 0.79 V, with the 25 ns limit.
Its waveforms up to the stop show the comparator's SR latch resolving (D at 0.48 V and rising at 2 V/us) while the DAC select gates and the bias cascode node follow it, a slow event at which Newton failed at every step size.
The extra Newton iterations allowed by ``itl4`` changed nothing, since ngspice already allows at least 100.
A stop at a slow event at low supply is consistent with the restart from the last iterate described under *Stops at regenerative events*, and each change to the circuit only moved it.
The dc, toggle, loop, timing and operating-point benches therefore start at full supply with the SR latch set (D = 0, DB = VDD) and start the clock after 5 us, which the architecture's plan allows for these benches, while the start-up bench keeps the ramp, since the ramp is what it judges.
Sample 4 started that way ran its first 10 slow-scan clocks without trouble; with a 100 ns step limit it stopped on a clock edge 170 us in, so the slow-scan limit was set to 25 ns.
That stop came before the stepped clock source and the output latch without stacked nodes (below), and with both the dc_slow bench at a 100 ns limit ran to its end at tt with its four mismatch samples and at ss_cold and ff_hot (``signoff sim``, commit cbc789a, *Sign-off past CI's time limit*), so the dc benches now limit their steps to a fortieth of the period in both modes.
The design review's ramp case, mismatch samples 2 and 4 of dc_slow at tt through the ramp, stays listed here: in that run of be2b525 sample 2 passed the ramp and sample 4 stopped in it.

Fast-bias power window
----------------------

dc_slow printed nothing after a finished run, because its control block read the fast-bias window times after the second transient had made a new plot current.
The fast-bias run is now a deck of its own (``benches/dc_slow_fastbias.sp``), run after the slow-scan deck at the typical corner's nominal run, and it writes its window times once its transient has ended.

Clock generator beyond the rails
--------------------------------

The NOR stacks of long-channel PMOS (l = 3.2 um) and the long-channel delay inverters of the first clock generator drove their middle and output nodes from -4.8 V to +4.0 V at tt, because each slow, weak stage was kicked through its gate-drain capacitance by the fast edges around it.
At ff_hot the dc_fast run stopped at 34.4 us on such an edge, and the chain's events made up most of the time points of every clock.
The clock generator is now a NAND latch of minimum-length gates whose non-overlap is timed by two stages of weak series NMOS into MOS gate loads.
Every stack node is held by a small PMOS whenever its clock input is low, so no middle node floats.
On its own bench no net goes more than 67 mV past the rails at any corner (4.8 V for the old design on the same bench), and the shortened dc_fast run at ff_hot reaches its end.
Minimum-width NMOS were no help as timing devices, because the kit's 0.15 um sg13_hv_nmos conducts more than the 0.3 um one, so the timed NMOS are 0.3 um wide and in series.
Delay loads of cap_cmim moved against the MOS corners and spread the non-overlap from 4.4 to 6.8 ns, so the loads are MOS gates, which follow the MOS corners (6.4 to 7.7 ns).
A load of one type on both set nodes held them near VDD/2 in the supply ramp, so each set node is loaded towards the rail it rests on, which also gives the latch its power-up state (phase 2 on).

Decision latch flipped by one solver step
-----------------------------------------

In the slow-scan pass of the loop bench at tt, ngspice took a single 0.9 ns step over the clock edge at 62 us, where it takes 0.2 ns at every other edge.
Within that step the SR latch output D fell with no comparator strobe, while the DAC switches were still closed, and both integrators jumped.
The fit then gave a2 = 0.219 and b2 = 0.085, with 88 mV of x2 movement in one phase 1.
The same circuit in a slow-scan deck with a longer save list took 0.13 ns at that edge and fitted 0.19999, 0.20013 and 0.08001 with 0.057 mV of hold.
That run was made with the first clock generator and a 100 ns step limit. With the present clock generator, the 25 ns slow-scan step limit and the drawn OTA, the loop bench at tt fitted a1 = 0.19962, a2 = 0.19987 and b2 = 0.08011 in slow-scan mode with 1.76 mV of hold, and no flip was seen.

Holding the AC and noise networks
---------------------------------

A CMC hold that followed CMREF found a false operating point with both outputs near 0 V, CMC at -4 V and CMREF at -2.4 V, because the CMFB's off NMOS switches conducted once CMC went below ground.
The hold now follows the output common mode alone, limited to 0.25 V either side of its centre by a smooth tanh, since at ff_hot in slow-scan mode CMREF is only 0.43 V.
A 1e12 H inductor stalled the settling transient at its first time point, so the holds are opened (1e15 ohm) during the settling transient, which starts from the held state through ``.ic`` on the summing nodes, the outputs and CMC.
The settled CMC is not a DC equilibrium, because the CMFB switches' charge leaves it 1 to 5 mV off in each phase, which the OTA's common-mode gain of about 2e4 turns into volts at DC.
After the first operating point the CMC hold is therefore moved once so that the output common mode lands on its settled value.
The noise deck refers the OTA noise through a test source in series with the OTA input. Referring the output noise by a constant beta read 63 to 118 uV, because the held network's off switches (about 4 Gohm at the summing node) raise its closed-loop gain below 30 Hz, which the clocked loop never shows.

Drawn OTA wiring
----------------

With the first layout of the OTA, the extracted ota1 bench at tt gave phase margins of 45.8 and 44.6 degrees (77.2 and 61.4 on the schematic) and common-mode margins of 36.3 and 29.8 degrees (68.8 and 59.3).
Long metal4 tracks of different nets ran side by side, which coupled the high-impedance nodes of the two halves (gn to gp 61 fF, xn to xp 39 fF, gn to xp 37 fF).
The OTA is now drawn as two mirrored halves with each metal4 track running only between its own ends, and no signal track has a neighbour of another net beside it.
Supply shields 0.5 um away added more capacitance to ground than they removed, so free tracks replaced them.
The cross couplings now extract below 4 fF, the OTA's wiring capacitance fell from 1591 to 783 fF, and the extracted ota1 margins at tt are 65.8 and 57.0 degrees (common mode 63.0 and 56.1).
What remains is wire capacitance to the substrate on the first-stage outputs xp and xn (about 65 fF each), which lowers the second pole.

Loop margin read 360 degrees high
---------------------------------

The AC benches first read the phase at the loop's unity-gain crossing from the continuous phase starting at 1 Hz.
In the held network the loop phase at 1 Hz lies near 180 degrees and falls on either branch, so with one layout every margin read 360 degrees high (423 for a true 63), which would have passed any failing margin.
The margin is now 180 degrees plus the wrapped phase a decade below the crossing plus the continuous change from there to the crossing.

First layout of the integrator
------------------------------

The generator places a device by the lower-left corner of its boundary, while its drawing reaches about 0.77 um beyond it, so PMOS wells 1 um apart broke NW.b. Each device is now moved after placing so that its drawn extent starts where intended, and PMOS of one well abut.
The guard ring's metal1 is 0.16 um wide, narrower than a via1, so every bulk via sits on a 0.36 um metal1 pad (V1.c).
The generator's stripes and gate pads are below the metal2 minimum area for 0.45 um gates and widths under 0.85 um, so the script adds metal2 there (M2.d).
Magic reloads stale .mag files from its folder, so the make target deletes them before each run.

Common-mode latch after the low kick
------------------------------------

In the start-up bench at tt with the OTA extracted one device per finger, the slow-scan case that forces each CMC 0.5 V below CMREF and the outputs 0.5 V above VCM left a common-mode error of 93 mV 64 clocks later (the specification allows 50 mV), while every fast-scan case and the other slow-scan cases stayed within 38 mV.
With the fingers merged, the worst slow-scan error was 47.7 mV at tt, 58.4 mV at ss_cold and 42.3 mV at ff_hot, in the sign-off run of commit 11c266a.

The first reading of the waveforms saw only the common modes: after the kick the output and summing-node common modes of integrator 1 swung together by 60 to 75 mV with a period of about 32 clocks.
It took them for two coupled charge loops, the CMFB correcting a quarter of the output error per clock and Cs1's top-plate reset a sixth of the summing-node error, which ring near 2 pi / sqrt(0.25 x 0.17), about 30 clocks.
The second attempt followed that reading and doubled the CMFB sampling capacitor to 100 fF (0.4 of the error per clock), in the schematic and the drawn CMFB alike.
It gave 46.6 mV at ss_cold and 41.1 mV at tt, but 84.4 mV at ff_hot, where fast-scan mode also rose from 32.7 to 45.3 mV, and it was taken back.

A slow-scan run of the low-kick case at ss_cold, with the differential outputs, DOUT and the OTA's inner nodes saved, showed the real cause.
The CMFB's reference CMREF was also the gate bias of the first-stage current sinks (M5, M6).
In every phase 2 the CMFB's sampling capacitors, charged to the kicked error, shared their charge with CMREF and pulled it to 0.1 V and below.
With the sinks off, the first-stage outputs rose to the tail, the output NMOS turned fully on, both outputs of each OTA sat at VSS, and CMC was held near -0.5 V by the switch junctions: a common-mode latch.
Integrator 1 left it after 8 clocks, integrator 2 after 13.
While integrator 2 was railed its differential output was zero, the comparator kept one decision, and integrator 1 integrated the reference by 0.3 V a clock to 2.7 V differential.
When integrator 2 came back the second-order loop was overloaded and fell into a slowly decaying limit cycle of about 32 clocks, with runs of 16 equal bits, and the output common modes moved with the large swings.
That was the ring: 64 clocks after the kick integrator 1 still swung 1.7 V differential and the worst common-mode error was 58.3 mV.

The third attempt gives the CMFB a reference of its own.
M31 and M32, a copy of the M23 and M24 branch, make CMREF, and M23 and M24 now make vbn, which only the sinks see, so the CMFB's charge sharing can no longer reach the first stage.
It costs one more branch of half the reference current in each OTA.
On the same debug deck (schematic OTA, slow-scan, low kick, ss_cold) no output railed: the output common modes rose by 0.76 V and were back within 20 mV after 18 clocks, the loop never overloaded, and the worst error 64 clocks after the kick was 11.9 mV, against 42.0 mV before on the schematic OTA.
A 1 pF capacitor on the shared CMREF instead did not stop the latch.
In the start-up bench with the extracted OTA (``signoff sim`` at tt, ss_cold and ff_hot, no mismatch samples) the worst slow-scan error is now 15.2 mV at tt, 15.6 mV at ss_cold and 18.1 mV at ff_hot, so startup_slow is met and has left the pending list.
The worst fast-scan error moved from 35.2, 31.7 and 32.7 mV to 29.4, 26.5 and 39.4 mV.
The 39.4 mV at ff_hot comes from the brown-out case, read from the run's measurements: 64 clocks after the supply's return integrator 1 still sat at -0.42 V differential, where the other cases show the idle pattern's +-0.3 V with errors of 14 to 17 mV, so the loop may still be settling from the brown-out there; that was not studied further.
The loop bench at ff, 85 C and 3.0 V, which had stopped in its supply ramp, ran through with this OTA (Crossing runs); whether the latch played a part in that stop was not studied.

Stops at regenerative events
----------------------------

With every repair above in place, whole-modulator runs still stopped now and then with "timestep too small, trouble with node vcm", and the stops moved from one build to the next.
The sign-off run of the previous landing stopped dc_fast at ff_hot (89.6 us) and two mismatch samples; CI, with a build of its own from the same sources, ran those through and stopped four other runs instead, one of them dc_fast mismatch sample 1 at tt at 5.36316 us.
Runs here are repeatable bit for bit from one netlist, but the simulated OTA netlist was not the same from one build to the next.
Magic writes the extracted capacitors in a different order on every run (four builds gave four orders of the same 162 capacitors), and the order of a netlist's lines changes the simulator's rounding, which a delta-sigma loop then carries into a different bitstream.
A change in the last bits of the libm that ngspice loads (glibc's FMA and non-FMA code paths) also changed a whole run here.
The finger-merging script now sorts every device and capacitor line and names the merged devices in that order.
That was not enough: a second whole sign-off run, from a fresh clone of the same tree, got an OTA netlist whose sorted lines differed from the first run's in two capacitances in the sixth digit (19.99879 against 19.9988 fF), and two of its runs stopped (toggle at tt at 5.2 us and start-up at ff_hot at 73 us) where the first run's had ended.
Magic sums the extracted capacitance in an order that follows its heap addresses, which address randomisation changes from run to run.
The Makefile now runs Magic with randomisation off (setarch -R), and repeated builds in fresh clones then gave bit-identical OTA netlists, equal to the one most builds had given before.
The second run was stopped there, and the sign-off runs of the cells that the sign-off extracts itself (CMFB and transmission gates) matched from build to build in every comparison made here.

A copy of that sample-1 deck with its 1 kohm input resistor changed by a few parts in 1e9 reproduced the CI stop at exactly 5.36316 us in two of five runs, which made the stop cheap to study.
It falls 3 ns before the end of the first phase 1 after the supply ramp.
Integrator 2's outputs still sit at 0.52 and 0.61 V there, so the comparator's NMOS input pair barely conducts and the latch stays balanced for 240 ns before it regenerates.
The stop comes 0.4 ns into that regeneration, as the SR latch starts to flip.
The accepted steps before it were 0.2 to 1.3 ns, so it is not a step that crossed the edge.
The final step is cut to the minimum step divided by 8 (1.526e-20 s in fast-scan mode and 3.125e-20 s in slow-scan mode, the minimum being 1e-11 of the step limit), which means Newton failed at every step size down to 1e-19 s.
The node named in the message is stale: no device in the design limits its junction voltages, so ngspice's convergence test is the only one that can fail, and vcm is only the first node it checks after the sources.

The likely cause was read in ngspice's source and has not been tested with a rebuilt ngspice. After a failed Newton iteration the transient cuts the step by 8 and starts again from the last iterate, not from the last accepted point.
Its own devices then use the predicted voltages, but OSDI devices (every sg13_hv transistor here) are evaluated at that last iterate.
A Newton iteration that diverges once during a fast regeneration therefore leaves every retry at a smaller step starting from the diverged point, which would explain why no step size recovers.
With the truncation-error factor trtol at 1 instead of 7 the two stopping copies ran through, but with twice the time points per clock, which the CI budget cannot carry.

A repeat of a stopped run inside its deck, from the start with a step limit 10% shorter, ran that copy through in plain ngspice.
The sign-off voids every run whose log holds an ngspice error, a repeated one included, so such a repeat cannot rescue a figure and costs CI the time of a second run.
It was tried in every whole-modulator deck and taken out again, and no tolerance was changed.
What remains is that each build now simulates the same netlist (above), so a run that stops here stops in the same way in CI as long as CI's machine rounds as this one does, and a run that stops goes on the pending list with this record.
The comparator's long balance in the first clock is a start-up event only, since x2 reaches its common mode within a few clocks.
In the whole sign-off run of commit 11c266a (sorted OTA netlist, before Magic ran with randomisation off; its decks also held the in-deck repeat, which no run triggered) none of the 29 runs of its spec check stopped, and eight of them (toggle and start-up at three corners, dc_fast and dc_slow at tt), rerun on the final build, gave the same figures to the printed digit, while the crossing run of the loop bench at ff, 85 C and 3.0 V still stopped 0.99 us into its supply ramp (Crossing runs).

The sign-off run of commit be2b525 (the OTA of the third start-up attempt) stopped dc_fast at tt at 188.716 us, in clock 376 of 451, and a copy of its deck stopped at the same instant.
Its waveforms show nothing fast there: the stop falls 0.5 ns into the 2 ns rise of the clock source, after steps of 12.2 ns and then 0.16 and 0.32 ns at the edge's breakpoint, while only the clock generator's input inverter has begun to move and every other node is at rest (D at VDD, the phases at their rails, x2 at 1.57 and 1.73 V).
A Newton failure at so quiet a point, with every smaller step failing after it, again fits the restart from the last iterate, and no node or device of the design is at fault there.
The same run of commit 4adbd9b, whose benches start at full supply, stopped dc_fast at ss_cold at 45.650 us in the same way: 0.5 ns into the rise of clock 83, after steps of 12.2 ns and then 0.17 and 0.34 ns.
As a diagnostic only, that deck was run with a clock source that has no breakpoints (a tanh of a sine with the same edges).
It stopped at 5.606 us, before the second rising edge, after seven steps of 12.2 ns at the step limit, where no node moved faster than 0.2 V/us.
With ngspice's debug output on (``set ngdebug``), every retry of that copy reports node vcm as NaN.
A NaN enters the solution on an ordinary step of a quiet circuit, and since OSDI devices restart from the last iterate, no smaller step can clear it; vcm is named only because it is the first node checked.
A single sg13_hv NMOS and PMOS at zero and near-zero bias at ss, 0 C gave finite currents, and which device's evaluation yields the NaN was not found.
In that run the toggle run at tt stopped too, at 303.6 us in its slow-scan section, and the three rows these two runs feed (dc_fast, toggle_to_slow, toggle_to_fast) are on the pending list; the other 18 whole-modulator runs reached their ends.
A copy of the toggle deck stopped at the same instant, and with the debug output on it reported the same NaN.
Its stop has the signature of the dc_fast stops: 0.5 ns into the rise of the clock source (slow-scan clock 59), after steps at the limit, one step to the edge's breakpoint and then steps of 0.16 and 0.32 ns.
In all three, CLKD stood 30 to 50 mV above VDDD at that instant and was still rising with the clock, which fits coupling through the output buffer's gate-drain capacitance before its NMOS turns on, while only the clock generator's input inverter had begun to move.
Whether a device there yields the NaN was not established; an ngspice built to report the first device that returns a NaN would settle it.

The held operating points of the AC and noise benches had the same kind of fragility.
At ss_cold in slow-scan mode the noise bench's held state failed gmin and source stepping and fell back to a transient operating point 0.75 V off the settled common mode, so no figure was printed. CI's ota1 run at tt printed no fast-scan figure although the run here did, and its log is not at hand, so whether its held state or its settling transient failed is not known.
Each held operating point now allows 3000 Newton iterations instead of ngspice's default of 100.
With it the noise bench at ss_cold printed 24.4 uVrms in slow-scan mode.

Newton restarted from a rejected step
-------------------------------------

The stops above were studied again with a diagnostic that is not part of the project: a small library loaded into ngspice ahead of the kit's OSDI models (``LD_PRELOAD``), which wraps each model's evaluation and prints every evaluation whose node voltages are beyond 50 V or not finite, with the instance name and time.
It changes no result; the decks were exact copies of the sign-off run's decks of commit 4adbd9b.

On the dc_fast deck at ss_cold, run to 46 us, it named the clock generator's input chain.
Evaluations beyond 50 V came at 34.42 us and 35.40 us, from which Newton recovered, and at 45.650 us, where the run stopped.
The sequence there: a step of 0.34 ns was accepted at 45.649925 us, 0.51 ns into the clock source's 2 ns rise; the next step, of 0.65 ns, converged in 11 iterations and was then rejected by the truncation-error test; ngspice retried at 45.650107 us, but started Newton from the rejected step's solution, where the pin CLK stood at 1.69 V instead of 0.99 V and the input inverters (M1 to M4) and the stack inverters after them (M8/M9, M16/M17) were in the middle of switching.
From there the iterates of p1_set_stack went to 26 V, 780 V and 34 kV, with junctions far forward-biased, until the PSP model returned NaN; every later retry started from that NaN, so no smaller step could recover.
The kit's PSP cards limit no junction or terminal voltage, and ngspice's own devices would have started the retry from their predicted values instead (read in ngspice's source, not tested), so one step rejected from far past a fast switching point is enough.
The earlier stops share the signature: each came 0.35 to 0.5 ns into a rising edge of the clock source, after steps of 0.16 to 0.34 ns from the edge's breakpoint.
With only the 1 kohm source resistance and a few femtofarads of gate load, CLK follows the source's linear ramp, which has no curvature, so the truncation-error control let the step double until it crossed the input inverter's threshold in one step.
On a copy of the toggle deck at tt, run to about 175 us, the same diagnostic counted 36 such excursions in the clock generator and 10 in the DAC selector, all recovered; in a copy with a 1 pF pad capacitance on CLK the clock generator's disappeared and the DAC selector's stayed, at the same instants, on the first steps after a breakpoint of the clock source.

The clock generator's own bench, lengthened to 100 fast and 30 slow clocks (75 s), reproduces the pattern at will once a 1 pF pad capacitance is put on CLK: 20 of the 30 slow clocks then had an excursion, each after a step of about 0.8 ns that converged with CLK near 1.65 V and was rejected, and was retried from there 0.46 ns earlier.
On the dc_fast deck at ss_cold the same 1 pF had carried the whole run through without an excursion, but a pad capacitance is no cure: it rounds the edge, and the steps still grow across the threshold.

The cure keeps the edge and bounds the step inside it.
Every modulator bench (and the clock generator's) now makes its clock with a source of eight steps of VDD/8 in series, each rising and falling in 0.25 ns one after another (``benches/clocktrain.sp``): the same 2 ns linear edges to within 2e-15 V, but with a breakpoint every 0.25 ns of each edge, where ngspice cuts the step to a tenth of the gap and grows it again.
A rejected step is then retried from a point at most 0.25 ns away.
With it the lengthened clock generator bench had no excursion, with the pad capacitance or without it, the dc_fast deck at ss_cold ran to 46 us without one (it had three before, one of them fatal), and the whole dc_fast bench at ss_cold, through ``signoff sim`` with the diagnostic loaded, ran to its end (0.0977% FS) without one.
A run of the toggle bench at tt with this clock (``signoff sim``, the diagnostic loaded) went past the old stop at 303.6 us without an excursion in the clock generator, but had one Newton failure 0.14 ns into the fall of MODE, in the bias block's MODE inverters, from which it recovered; the toggle bench's MODE edges now have the same corners every 0.25 ns.
A step limit of a hundredth of the period also ran the whole dc_fast deck at ss_cold through without an excursion, at 100 points per clock, and was not kept.
Runs with other tolerances were stopped before their ends and show nothing, and the tolerances of the sign-off are unchanged.

In the sign-off run of commit 0f879c4, which has this clock, dc_slow at tt stopped at 862.014 us, 13.8 ns after a rising edge of the clock source and well past its ramp, after accepted steps of 40 to 60 ps while the supply current rose to 0.53 mA.
A copy of its deck with the diagnostic stopped at the same instant: the first evaluation beyond 50 V was in the comparator's clear_n inverter (M18, M19), on an attempt whose Newton iteration failed, and every retry then started from that iterate and found NaN in integrator 2's OTA.
The step there was not rejected from far: the comparator was regenerating (it is strobed by phase 1, which rises about that long after the clock), and a Newton failure at steps of the order of the latch's own regeneration time, where the discretised latch is nearly singular, would fit; the latch's time constant was not measured.
The same copy shows the failure in a milder form at the first decision, 6.724 us: with integrator 2 still near 0.4 V common mode, the latch resolves slowly, set sits at 1.78 V, and Newton circled for 76 iterations between iterates of -38 V and +13 V on DB and on the middle node of the SR latch's NAND stack, which floats while both of its gates are low; the step was cut and the retry, from a sane iterate, converged.
As a trial, an SR latch of cross-coupled inverters overridden by strong pull-downs, with no stacked node, was put into that copy: its first decision still had a Newton failure, now at 6.707 us and first seen one stage later, in the output buffer's inverter, so the change was not kept.
Put into copies of six whole runs of that sign-off run's decks (dc_slow at tt, ss_cold, ff_hot and mismatch sample 1, dc_fast at tt and toggle at tt), the same trial latch carried dc_slow at tt past 862 us to its end (0.0977% FS, 21.4 uW, 194.8 uW at fast-scan bias), and every other copy to its end with the sign-off run's sinc2 figures to the printed digit (power within 0.2%); each had at most one recovered Newton failure and two excursions beyond 50 V.
The latch is now the design's (commit ff476c7): cross-coupled inverters whose PMOS keepers (0.5/0.9 um) are long, so that the set and clear pull-downs (2/0.45 um, eight times a keeper's W/L) overpower them, with no stacked node left to float.
In the sign-off run of commit 5e3717b (``.ci/run`` in a fresh clone with an empty HOME, 8 cores) every dc and toggle run reached its end at every corner and sample, dc_slow at tt among them (0.0977% FS, 21.425 uW, 194.846 uW at fast-scan bias, the figures of the trial copy to the printed digit).
The loop bench gave the coefficients of the old latch to the printed digit, and dc_fast at ff_hot moved from 0.098 to 0.146% FS, the only sinc2 figure of the three corners that changed; of the mismatch samples, the worst fast-scan one moved from 0.195 to 0.244% FS and the worst slow-scan one from 0.244 to 0.195% FS.
That run's start-up bench at ss_cold stopped in its slow-scan supply ramp (next section).
A regenerative event whose step is close to its own time constant, with device models that limit no voltage, remains a way for a run to stop here; in neither stop was a device or node of the design found to be wrong.

Start-up ramp through the output latch
--------------------------------------

In the sign-off run of commit 5e3717b, the first with the output latch above, the start-up bench at ss_cold stopped with "timestep too small" 3.01228 us into its slow-scan supply ramp, at VDD = 0.90 V, after its fast-scan half had run through; both start-up rows lost their ss_cold figure, since the sign-off voids a run whose log holds an ngspice error.
A copy of its deck, cut to the slow-scan ramp and run with the diagnostic of the section above, stopped at the same instant in 4 s.
Its waveforms up to the stop: the clock has not started (it starts at the end of the 10 us ramp), both halves of the clocked latch sit at VDD, set and clear are low, and the output latch is leaving its power-up balance with no clock, D at 0.60 V rising and DB at 0.20 V falling; the last accepted step was one of 25 ns, the slow-scan limit.
The failing step of 25 ns moved D by a further 0.26 V; Newton held the latch's nodes still for several of its iterations, but did not converge; the first evaluation beyond 50 V was in integrator 2's DAC switch (xsrpn), the iterates then went to 1e52 and NaN, and every retry started from there.
It is the low-supply latch resolution of the slow-scan supply ramp (above), met now in the new output latch; with the old one the start-up runs had reached their ends at all three corners.
Copies cut to the ramp and a brown-out 2 us after it, in both modes at tt, ss_cold and ff_hot: with the 25 ns slow-scan limit ss_cold stopped at the same instant and tt and ff_hot ran through; with the fast-scan limit of 12.2 ns in both modes all six ran through, ss_cold and ff_hot with one to three recovered Newton failures.
The start-up bench then limited its slow-scan steps to 12.2 ns, as in fast-scan mode, which added points between the slow-scan edges; the dc and toggle benches start at full supply and keep their limits.
With it the whole start-up bench (``signoff sim`` at tt, ss_cold and ff_hot, commit 0906263) ran to its end at each corner: 29.4 / 15.2 mV at tt, 26.2 / 15.6 mV at ss_cold and 39.4 / 18.1 mV at ff_hot (fast / slow), against 29.4 / 15.2 and 39.4 / 18.1 mV with the 25 ns limit at tt and ff_hot.
Since commit 8b396c3 the 12.2 ns bound holds only where the supply moves: a source of breakpoints every 12.2 ns through the slow-scan ramp and brown-out keeps every step there at or below it, and the rest of the slow-scan pass has the dc benches' limit of a fortieth of the period.
Copies cut to the ramp, six clocks with both kicks and the brown-out ran through in both modes at tt, ss_cold and ff_hot, with steps of at most 6.5 ns in the guarded windows.
A first version of that source, with a pulse width of 0, made no breakpoints after its first rise (its output stayed near 1 V, as if ngspice took the zero width as not given), and its slow-scan ramp at ss_cold stopped at VDD = 0.71 V after 100 ns steps; the source now has a width of 1 ps, and the cut copies above show its steps.

Coupling offset of the drawn first integrator
---------------------------------------------

The int1_clock bench, which clocks the extracted first integrator with OTA1 biased, found that the drawn int1 adds about -2.1 mV to x1 each clock, about -10.5 mV referred to the input at tt, -8.8 mV at ss_cold and -12.6 mV at ff_hot, most of the 15 mV DC error budget.
Its extracted netlist holds 7.3 fF from selnb to the p-side Cs1 top plate and 7.3 fF from p2eb to the n-side top plate, against 0.06 fF and none on the opposite sides, 2.2 fF from selnb to sump, and 4.3 fF from the p-side bottom plate to the n-side top plate against 0.47 fF mirrored.
The same coupling splits the per-clock gain into 0.2007 and 0.2040 on alternate clocks, which leaves 0.6% of the 3% that the gain rows allow at ff_hot.
The modulator's dc rows simulate the schematic integrator network with the extracted OTA, so they do not see this offset.
The cause was routing: each switch's gate track ran about 160 um beside the next switch's top-plate track, so selnb and p2eb lay beside one top plate only, and the spine and the tracks above the array put sumn beside topp with nothing mirrored beside topn.
The layout now has a VSS shield track between neighbouring switches and at both ends of the stack, the clock and select lines on one side of the spine with a shield beside each plate and summing-node line, and the tracks above the array ordered topp, topn, sump, sumn between shields.
Those couplings are now 0.12 to 0.20 fF and alike on both sides, and a first version without the shield between p1 and cmc, which coupled 30 fF and moved the output common mode by 286 mV, was not kept.
In int1_clock runs of the redrawn integrator the offset referred to the input is +0.07 to +0.16 mV at tt, ss_cold and ff_hot, the alternate-clock gain split is 0.20000 to 0.20013, cin_match is 0.15 to 0.17% (0.07 to 0.08% before) and the area 89,567 um2; DRC is clean, LVS matches and both planted layout faults are still caught (``signoff run signoff/int1.toml`` in a copy of the tree).

Input change at the end of phase 1
----------------------------------

The dc benches change their input at the falling edge of the clock, which the clock generator turns into the end of phase 1 a few nanoseconds later, so Cs1 opens while the input source is partway through its 2 ns edge.
The clock before the change therefore integrates an input that neither the bench nor the model knows: replayed with the ideal loop equations, that clock's x1 increment was 46 mV off in both modes, where every other clock was within 1 mV.
The sinc2 figures are unaffected, since judged windows begin 8 clocks after the change.
The increment replay leaves that one clock out and compares every other clock from the 16th.

A planted fault that the block benches could not measure
--------------------------------------------------------

The first choice for the model's planted fault was OTA1's tail source drawn at the size of its mirror's diode (2/2 um for 16/2 um), an eighth of its current in both modes.
The block benches then stopped in the fast-scan OTA1 deck, because the output common mode still moved 14 mV over the last two clocks of their settling transient, against the 5 mV that the bench requires before it holds the network for AC and noise.
A fault that stops a bench is no catch, so the planted fault is now OTA1's fast-scan bias branch drawn with 3 of its 30 fingers, 2.5 of 16 current units in fast-scan mode.
In a run of the model bench through ``signoff sim`` at tt, in a copy of the tree with the patch applied, the block benches measure it (3.80 MHz GBW and 2.23 V/us slew in fast-scan mode at tt, against 15.4 MHz and 14.1 V/us), and the model gives 76.3 dB fast-scan SNDR at tt, below the 78 dB row, while slow-scan mode keeps 88.0 dB.

Decimator flow inside the sign-off of make test
-----------------------------------------------

The decimator's flow bench met every row when run alone and through ``signoff sim``, but stopped in a whole ``.ci/run`` on a fresh clone (commit 5d469d5) after the floorplan, with "No rule to make target 2_1_floorplan.sdc" and the same for 5_1_grt.sdc.
``make test`` starts the two sign-off configurations with ``-j 2 -k``, and make passes those flags and its job server through MAKEFLAGS to every command below it, so the stock flow's own make ran its steps in parallel and kept going after errors.
The two constraint files are left by a step whose target is another file, and the parallel make looked for them before that step had run.
``make -j 2 -k flow`` in a clone of commit 5d469d5 stopped the same way.
The flow script now clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES and runs the flow with ``-j 1``, and ``make -j 2 -k flow`` at commit 74eccbd ran it to its end with the figures of the runs alone (no violation, setup slack 190.27 and 192.49 ns, hold slack 0.371 and 0.097 ns at the slow and fast libraries).

Sign-off past CI's time limit
-----------------------------

The CI run of commit 116b1fe was stopped at CI's limit of 7,200 s, with the int1 configuration signed off and the modulator's configuration still running; the same netlists and benches had passed in 5,275 s at the landing before.
On the machine of that run the timing bench at tt took 4.25 and 4.49 CPU seconds a clock (fast, slow) at the recorded 455 and 572 time points, where the timing record holds 2.85 and 3.25 s, and copies of its fast-scan part took 1.1 to 1.6 times as long as one alone when four to eight ran together, varying from one minute to the next.
No circuit changed. The time points and Newton iterations of a clock were cut instead, and the netlists and the tolerances of the sign-off are as they were:

- KLU solves every whole-modulator deck (the held-network and noise decks keep Sparse): the same time points and iterations, in 8.6 and 9.0% less CPU in one pair of timing-bench copies run side by side (fast, slow) and 2% less in another.
- dc_slow and the start-up bench's slow-scan pass limit their steps to a fortieth of the period, as fast-scan mode does, which takes 11% of the Newton iterations off a slow-scan clock; the start-up bench keeps steps of at most 12.2 ns through its ramp and brown-out with a source of breakpoints (*Start-up ramp through the output latch*).
- The toggle bench runs 64 fast-scan clocks before its first mode change instead of 128, since the loop and its common mode settle well within that (the dc benches judge from 48 clocks after the clock starts).
- The unit tests run beside the two configurations, and the time-outs of the long benches were raised to about twice the run times below.

With the first three changes, whole-modulator runs beside seven or eight others (``signoff sim``, commit cbc789a, start-up still with its 12.2 ns limit throughout) took 41 minutes (dc_slow at tt, transistor deck), 51 (start-up at ss_cold) and 60 (toggle at ss_cold).
With 21 such runs on eight workers, the locked row order runs three of them one after another (dc_slow, then start-up, then a dc_fast mismatch sample), so the sign-off's length follows that chain and the machine's speed.
The CI run of commit 8b396c3 (``.ci/run`` in a fresh clone, nothing else running) had still not ended at 120 minutes, with the four dc_fast mismatch samples running; every run that had ended met its rows, the dc_fast and start-up fast-scan figures to the printed digit of the run of commit 74eccbd. Left to go on it ended SIGNOFF PASS for both configurations after 148 minutes, so CI's limit stays unmet on that machine (*Timing record*).

Copies of the timing deck with one setting changed at a time showed that the stepped clock source and the step limits cost only 2 to 4% of a clock's Newton iterations each, and that the rest is the circuit's own switching under the truncation-error control (*Timing record*, What sets a clock's cost).
``trtol=10`` would take 12% off, but ``trtol=14``, which would take 21%, still stops the start-up deck at tt at 79.84 us, so ``trtol`` stays at its default.
The dc benches now judge from 8 clocks after each input step and 32 after the clock starts, which the bitstreams of every dc run of commit 8b396c3 allow to the printed digit, the fast-bias run is left to the nominal tt run of dc_slow, and the toggle bench leads with 32 fast-scan clocks.
The CI run of commit e15b187 with them ended its spec check after 7,672 s and the whole run, SIGNOFF PASS for both configurations, after 8,388 s (140 minutes), so CI's limit is still unmet on that machine.
With every saving measured that keeps the tolerances, a list schedule of the measured runs still gives about 137 minutes, and with ``trtol=10`` and the start-up bench's two passes run side by side as well, about 118, two minutes inside the limit. Copies of the e15b187 decks with ``trtol=10`` (start-up at every corner, three dc runs, the toggle to 160 or 400 us) all ran through, but dc_fast at ss_cold moved by one sinc2 step, so it was not adopted (*Timing record*).
The same benches (commit 5c78b21) ended SIGNOFF PASS after 89 minutes on a machine where the timing bench's clock costs 2.83 s instead of 4.4, so CI's limit holds on that machine and not on the slower one.

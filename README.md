# DonDualBias

DonDualBias is the readout modulator of an electrochemical voltammetry sensor chip. It is a fully differential, second-order, 1-bit, discrete-time delta-sigma modulator in IHP SG13G2 sg13_hv devices at 3.3 V. One pin, MODE, moves both OTAs between moderate inversion (fast-scan: 2.048 MHz clock, 4 kHz band) and weak inversion (slow-scan: 250 kHz, 500 Hz), with bias points taken from an inversion-coefficient fit of the sg13_hv devices. A sinc3 decimator in sg13g2_stdcell follows.

```
 INP,INN ──▶ Σ ─▶ ∫ int1 ──▶ Σ ─▶ ∫ int2 ──▶ comparator ─▶ SR latch ─▶ D ──▶ outbuf ─▶ DOUT, CLKD
             ▲ -D·Vref       ▲ -0.4·D·Vref                              │
             └───────────────┴──────────── 1-bit DAC (REFP/REFN) ◀──────┘
 CLK ─▶ clkgen (φ1, φ2, early φ1e, φ2e)     IBIAS, MODE ─▶ bias ─▶ OTA currents
```

Both integrators are bottom-plate sampled with Cs/Ci = 0.2 in cap_cmim (Cs1 = 1 pF), and the second one has its own DAC capacitor Cd2 = 0.4·Cs2. Each OTA is a fully differential two-stage Miller amplifier with a PMOS input pair, a floating class-AB output stage and switched-capacitor common-mode feedback. The quantizer is a clocked latch comparator with an SR latch. A mode-switched mirror network, fed by the one 1 µA bench current, biases both OTAs at 16 times the slow-scan current in fast-scan mode.

## Results

No row of the specification is met yet. Every whole-modulator transient (dc, toggle, start-up) stops in ngspice with "timestep too small" long before its judged windows, and the AC and noise benches do not reach a held operating point, so the sign-off run ends `SIGNOFF OPEN` with every row on the pending list (signoff/pending gives each reason). *Design failures* records what was tried.

The block figures below come from the cells' own benches, run outside the sign-off tool on the schematic netlists at the typical corner unless stated. They were run once while the blocks were designed and are not part of the sign-off run.

| block | figure | value | run |
|---|---|---|---|
| IC fit | Ispec per square, n (NMOS / PMOS) | 270 nA, 1.32 / 117 nA, 1.53 | ic bench, tt |
| OTA1 | input-pair IC, fast / slow | 1.62 / 0.10 | operating point of OTA1 in its integrator network, tt |
| OTA1 | DC gain, fast / slow | 100.9 / 104.6 dB | integrator network with bench-driven phases, loop probe at the OTA outputs |
| OTA1 | GBW in phase 2, fast / slow | 14.1 / 1.55 MHz | same |
| OTA1 | phase margin, worse phase, fast / slow | 79 / 61 degrees | same |
| OTA1 | common-mode loop phase margin, fast / slow | 67 / 59 degrees | same |
| OTA1 | quiescent current, fast / slow | 38.0 / 2.65 uA | same, averaged over the running transient |
| clkgen | non-overlap, tt / ss_cold / ff_hot | 6.73 / 7.62 / 6.43 ns (smallest of both edges and rates) | clkgen bench, each output loaded by its fanout |
| clkgen | largest excursion of any net beyond the rails | 45 to 63 mV over the corners | same |
| clkgen | VDD current at tt, 2.048 MHz / 250 kHz | 8.68 / 1.06 uA | same |
| comparator | decision time for 1 mV | 0.45 to 1.0 ns over the corners | comparator through 1 kohm with 1 pF, tt, ss_cold, ff_hot |
| comparator | input offset, 20 mismatch samples | 8.1 mV sigma | same, mismatch models |

The OTA figures were taken with the switch phases driven by bench pulse sources in place of the clock generator, and before the OTA's nulling resistor became a MOS pair, so they are indicative only.

## Getting started

The project needs ngspice 45, xschem, tclsh 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and `signoff`, the sign-off command of this project's flow. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the whole modulator in fast-scan mode with DC inputs of +0.25 and -0.5 FS at the typical corner. It prints the worst sinc2 error of each input, the mean sinc2 output and the power, once the transient runs through; at present it stops with "timestep too small" about 100 clocks in and prints the ngspice error instead:

    make demo

Build everything from source, run the Tcl tests and the whole sign-off:

    make test

The first integrator is drawn by one Magic script with the kit's device generators. The following builds its layout under build/layout (int1 and the leaves ota, cmfb and tgate, each as GDS) and signs it off on its own, with the kit's DRC deck, netgen LVS and its input-capacitance rows; `make picture` writes build/int1.png:

    make signoff-int1

`make ic` prints the fitted specific currents and slope factors and the inversion coefficient of every OTA device in each mode, and `make timing` times a 32-clock run of the modulator in each mode (*Timing record*). Both rest on modulator transients and can stop the same way.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | xschem leaf cells: bias, ota, cmfb, tgate, comparator, clkgen, dacsel, outbuf |
| spice/ | hand-written SPICE above the leaves: int1, int2, dsm |
| layout/ | the Magic script that draws int1, and the picture script |
| benches/ | ngspice decks of the benches and their shared fixtures |
| scripts/ | Tcl measurement code (sinc2, error, power, IC fit and report) |
| tests/ | tcltest suites, their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, timing record |

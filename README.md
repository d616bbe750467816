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

The figures below come from one whole sign-off run (`.ci/run` in a fresh clone of commit 0f879c4 of this tree with an empty HOME, 8 cores, 113 minutes of wall time, with one diagnostic simulation beside it for about 45 of those minutes). The commits after it changed only the pending list and the documents, and `.ci/run` was not repeated on them. Every transistor figure is a simulation of the schematic netlists, with the drawn OTA, CMFB and transmission gates simulated from their capacitance-only extractions. One of that run's 20 whole-modulator runs stopped with "timestep too small": dc_slow at tt, at 862 us, at a comparator decision where Newton failed and every retry started from its NaN (Design failures, Newton restarted from a rejected step). That run ended `SIGNOFF FAIL` on the three rows it feeds; they are now on the pending list, so the same tree is expected to end `SIGNOFF OPEN` on a machine that rounds as this one does.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| sinc2 DC error, fast-scan | 1% FS | 0.098 | 0.098 | 0.098 | dc_fast |
| sinc2 DC error, slow-scan | 1% FS | stopped | 0.049 | 0.098 | dc_slow |
| sinc2 DC error, fast-scan, 4 mismatch samples at tt | 1% FS | 0.049 to 0.195 |  |  | dc_fast |
| sinc2 DC error, slow-scan, 4 mismatch samples at tt | 1% FS | 0.098 to 0.244 |  |  | dc_slow |
| power, fast-scan | 400 uW | 231.9 |  |  | dc_fast |
| power, slow-scan (stretch 30 uW) | 50 uW | stopped |  |  | dc_slow |
| OTA1 DC gain, fast / slow | 66 dB | 100.9 / 104.8 | 101.0 / 104.9 | 100.3 / 105.8 | ota1, extracted OTA |
| OTA1 phase margin, fast / slow | 50 deg | 63.4 / 55.7 | 53.8 / 57.6 | 60.7 / 55.2 | ota1, extracted OTA |
| OTA1 common-mode margin, fast / slow | 50 deg | 62.7 / 54.5 | 70.7 / 56.9 | 57.8 / 53.0 | ota1, extracted OTA |
| OTA2 DC gain, fast / slow | 66 dB | 101.7 / 106.2 | 101.9 / 106.2 | 101.1 / 108.5 | ota2, extracted OTA |
| OTA2 phase margin, fast / slow | 50 deg | 73.8 / 65.0 | 79.6 / 66.3 | 67.9 / 64.7 | ota2, extracted OTA |
| OTA2 common-mode margin, fast / slow | 50 deg | 65.6 / 59.9 | 72.0 / 61.8 | 61.5 / 58.7 | ota2, extracted OTA |
| input-referred noise, fast-scan, estimate | 50 uVrms | 28.1 | 26.9 | 34.2 | noise |
| input-referred noise, slow-scan, estimate | 50 uVrms | 25.6 | 24.4 | 31.3 | noise |
| common-mode error after start-up, fast-scan | 50 mV | 29.3 | 26.5 | 39.4 | startup |
| common-mode error after start-up, slow-scan | 50 mV | 15.2 | 15.6 | 18.1 | startup |
| sinc2 error 256 clocks after a mode change, to slow / to fast | 1% FS | 0.000 / 0.049 | 0.000 / 0.049 | 0.049 / 0.049 | toggle |

dc_slow, dc_slow_tt and power_slow are on the pending list for the stopped run; the last figures of dc_slow and power_slow at tt, 0.098% FS and 21.4 uW, come from the sign-off run of commit 4adbd9b, before the clock source changed. dc_fast at ss_cold and toggle at tt, which had stopped there, now run to their ends. Start-up is met in both modes since the OTA's CMFB got a reference of its own (Design failures, Common-mode latch after the low kick). The model, agreement, sinc3 and flow rows are not built yet. The drawn first integrator passes its own sign-off (DRC, LVS and its input-capacitance rows, signoff/int1.toml), and both planted faults (Miller capacitors, a left-out Cs1 unit) are caught.

These figures come from the blocks' own benches, run through `signoff sim` at tt outside the sign-off run:

| block | figure | value | run |
|---|---|---|---|
| IC fit | Ispec per square, n (NMOS / PMOS) | 270 nA, 1.32 / 117 nA, 1.53 | ic bench, tt |
| OTA1 | input-pair IC, fast / slow | 1.62 / 0.10 | operating point of OTA1 in its integrator network, tt |
| loop | a1, a2, b2 fast-scan | 0.20019, 0.20113, 0.08025 | loop bench, tt, x2 held within 1.09 mV in phase 1 |
| loop | a1, a2, b2 slow-scan | 0.20015, 0.20133, 0.08026 | same, x2 held within 1.18 mV |
| clkgen | non-overlap, tt / ss_cold / ff_hot | 6.73 / 7.63 / 6.43 ns (smallest of both edges and rates) | clkgen bench, each output loaded by its fanout |
| clkgen | largest excursion of any net beyond the rails | 44 to 55 mV over the corners | same |
| clkgen | VDD current at tt, 2.048 MHz / 250 kHz | 8.67 / 1.06 uA | same |
| modulator | slow-scan power held at fast-scan bias | 194.9 uW | dc_slow, tt, second transient, in the sign-off run of commit 4adbd9b |

The loop and clock-generator figures are from `make goals` in that same run (loop with the extracted OTA, clock generator on its schematic). The IC figures were taken before the clock source changed and were not rerun with it.

## Getting started

The project needs ngspice 45, xschem, Magic, netgen, KLayout, tclsh 8.6 with tcllib, GNU make, setarch (util-linux), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and `signoff`, the sign-off command of this project's flow. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the whole modulator in fast-scan mode with DC inputs of +0.25 and -0.5 FS at the typical corner, one simulation of about 30 CPU minutes. It prints the worst sinc2 error of each input, the mean sinc2 output of each input and the power:

    make demo

Build everything from source, run the Tcl tests, check the loop and clock-generator goals and run the whole sign-off:

    make test

The goals step (`make goals`) runs the loop bench at tt and the clock-generator bench at the three corners and fails when a loop coefficient, the second integrator's hold, the clock non-overlap or a rail excursion misses its goal, since the sign-off judges no figure of a bench that no specification row names.

The first integrator is drawn by one Magic script with the kit's device generators. The following builds its layout under build/layout (int1 and the leaves ota, cmfb and tgate, each as GDS) and signs it off on its own, with the kit's DRC deck, netgen LVS and its input-capacitance rows; `make picture` writes build/int1.png:

    make signoff-int1

`make ic` prints the fitted specific currents and slope factors and the inversion coefficient of every OTA device in each mode, `make timing` times a 32-clock run of the modulator in each mode (*Timing record*), and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI (*Crossing runs*).

## Layout of the repository

| path | contents |
|---|---|
| cells/ | xschem leaf cells: bias, ota, cmfb, tgate, comparator, clkgen, dacsel, outbuf |
| spice/ | hand-written SPICE above the leaves: int1, int2, dsm |
| layout/ | the Magic scripts that draw int1 and extract the OTA, and the picture script |
| crossings/ | the configuration of the crossing runs, outside CI |
| benches/ | ngspice decks of the benches and their shared fixtures |
| scripts/ | Tcl measurement code (sinc2, error, power, IC fit and report) |
| tests/ | tcltest suites, their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, timing record, crossing runs |

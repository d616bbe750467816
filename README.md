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

The figures below come from one whole sign-off run (`.ci/run` in a fresh clone of commit 0906263 of this tree with an empty HOME, 8 cores, 86 minutes of wall time, with three start-up runs of `signoff sim` beside it for 41 of those minutes, and then the crossing runs of two benches and `make ic` on two cores for 17 more). The commits after it changed only the documents. Every transistor figure is a simulation of the schematic netlists, with the drawn OTA, CMFB and transmission gates simulated from their capacitance-only extractions. Every one of its 20 whole-modulator runs reached its end.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| sinc2 DC error, fast-scan | 1% FS | 0.098 | 0.098 | 0.146 | dc_fast |
| sinc2 DC error, slow-scan | 1% FS | 0.098 | 0.049 | 0.098 | dc_slow |
| sinc2 DC error, fast-scan, 4 mismatch samples at tt | 1% FS | 0.049 to 0.244 |  |  | dc_fast |
| sinc2 DC error, slow-scan, 4 mismatch samples at tt | 1% FS | 0.098 to 0.195 |  |  | dc_slow |
| power, fast-scan | 400 uW | 231.8 |  |  | dc_fast |
| power, slow-scan (stretch 30 uW) | 50 uW | 21.4 |  |  | dc_slow |
| OTA1 DC gain, fast / slow | 66 dB | 100.9 / 104.8 | 101.0 / 104.9 | 100.3 / 105.8 | ota1, extracted OTA |
| OTA1 phase margin, fast / slow | 50 deg | 63.4 / 55.7 | 53.8 / 57.6 | 60.7 / 55.2 | ota1, extracted OTA |
| OTA1 common-mode margin, fast / slow | 50 deg | 62.7 / 54.5 | 70.7 / 56.9 | 57.8 / 53.0 | ota1, extracted OTA |
| OTA2 DC gain, fast / slow | 66 dB | 101.7 / 106.2 | 101.9 / 106.2 | 101.1 / 108.5 | ota2, extracted OTA |
| OTA2 phase margin, fast / slow | 50 deg | 73.8 / 65.0 | 79.6 / 66.3 | 67.9 / 64.7 | ota2, extracted OTA |
| OTA2 common-mode margin, fast / slow | 50 deg | 65.6 / 59.9 | 72.0 / 61.8 | 61.5 / 58.7 | ota2, extracted OTA |
| input-referred noise, fast-scan, estimate | 50 uVrms | 28.2 | 26.9 | 34.2 | noise |
| input-referred noise, slow-scan, estimate | 50 uVrms | 25.6 | 24.4 | 31.3 | noise |
| common-mode error after start-up, fast-scan | 50 mV | 29.4 | 26.2 | 39.4 | startup |
| common-mode error after start-up, slow-scan | 50 mV | 15.2 | 15.6 | 18.1 | startup |
| sinc2 error 256 clocks after a mode change, to slow / to fast | 1% FS | 0.000 / 0.049 | 0.000 / 0.049 | 0.049 / 0.049 | toggle |

The comparator's output latch now has no stacked node, which carried dc_slow at tt to its end, and the start-up bench's slow-scan steps are limited to 12.2 ns, since with 25 ns its ramp stopped at ss_cold (Design failures, Start-up ramp through the output latch). The model, agreement, sinc3 and flow rows are not built yet and are on the pending list. The drawn first integrator passes its own sign-off (DRC, LVS and its input-capacitance rows, signoff/int1.toml), and both planted faults (Miller capacitors, a left-out Cs1 unit) are caught.

These figures come from the blocks' own benches, run through `signoff sim` at tt outside the sign-off run:

| block | figure | value | run |
|---|---|---|---|
| IC fit | Ispec per square, n (NMOS / PMOS) | 281 nA, 1.34 / 117 nA, 1.53 | ic bench, tt |
| OTA1 | input-pair IC, fast / slow | 1.60 to 1.63 / 0.095 to 0.108 | operating point of OTA1 in the whole modulator, tt (ic_op bench) |
| loop | a1, a2, b2 fast-scan | 0.20019, 0.20113, 0.08025 | loop bench, tt, x2 held within 1.09 mV in phase 1 |
| loop | a1, a2, b2 slow-scan | 0.20015, 0.20133, 0.08026 | same, x2 held within 1.18 mV |
| clkgen | non-overlap, tt / ss_cold / ff_hot | 6.73 / 7.63 / 6.43 ns (smallest of both edges and rates) | clkgen bench, each output loaded by its fanout |
| clkgen | largest excursion of any net beyond the rails | 44 to 55 mV over the corners | same |
| clkgen | VDD current at tt, 2.048 MHz / 250 kHz | 8.67 / 1.06 uA | same |
| modulator | slow-scan power held at fast-scan bias | 194.8 uW | dc_slow, tt, second transient, in the sign-off run above |

The loop and clock-generator figures are from `make goals` in that same run (loop with the extracted OTA, clock generator on its schematic). The IC figures are from `make ic` at commit 26e354e (schematic OTA in the ic_op bench); an earlier record of the same fit read 270 nA and 1.32 for the NMOS, and what moved it was not looked into.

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

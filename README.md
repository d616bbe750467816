# DonDualBias

DonDualBias is the readout modulator of an electrochemical voltammetry sensor chip. It is a fully differential, second-order, 1-bit, discrete-time delta-sigma modulator in IHP SG13G2 sg13_hv devices at 3.3 V. One pin, MODE, moves both OTAs between moderate inversion (fast-scan: 2.048 MHz clock, 4 kHz band) and weak inversion (slow-scan: 250 kHz, 500 Hz), with bias points taken from an inversion-coefficient fit of the sg13_hv devices. A sinc3 decimate-by-256 filter in SystemVerilog follows, and goes through the stock OpenROAD flow with sg13g2_stdcell.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the reference manual: pins, operating conditions, the two modes, the decimator, every row of the specification with its figure and source, and the plots.

```
 INP,INN ──▶ Σ ─▶ ∫ int1 ──▶ Σ ─▶ ∫ int2 ──▶ comparator ─▶ SR latch ─▶ D ──▶ outbuf ─▶ DOUT, CLKD
             ▲ -D·Vref       ▲ -0.4·D·Vref                              │
             └───────────────┴──────────── 1-bit DAC (REFP/REFN) ◀──────┘
 CLK ─▶ clkgen (φ1, φ2, early φ1e, φ2e)     IBIAS, MODE ─▶ bias ─▶ OTA currents
```

Both integrators are bottom-plate sampled with Cs/Ci = 0.2 in cap_cmim (Cs1 = 1 pF), and the second one has its own DAC capacitor Cd2 = 0.4·Cs2. Each OTA is a fully differential two-stage Miller amplifier with a PMOS input pair, a floating class-AB output stage and switched-capacitor common-mode feedback. The quantizer is a clocked latch comparator with an SR latch. A mode-switched mirror network, fed by the one 1 µA bench current, biases both OTAs at 16 times the slow-scan current in fast-scan mode.

## Results

The figures below come from one whole sign-off run (`.ci/run` in a fresh clone of commit 74eccbd of this tree with an empty HOME, 8 cores, 81 minutes of wall time, with two runs of the decimator flow beside it near its start, for 10 minutes and for about one). It ended SIGNOFF PASS for the modulator and for int1, with every planted fault caught and nothing pending. Every transistor figure is a simulation of the schematic netlists with the drawn OTA, CMFB and transmission gates simulated from their capacitance-only extractions. Model figures come from the real-number model with its parameters from the block benches of the same corner. Every one of the 20 whole-modulator runs reached its end. The transistor and model figures are the same, to the digits printed, as in the run of commit 1b8f0bf before the decimator was added. The modulator's runs do not include the int1 layout, which has its own configuration. The power figures here are therefore those of the schematic first integrator. The wiring of the drawn integrator's phase and select lines, which these runs leave out, raises the power in both modes.

The present benches differ from that run's: the whole-modulator decks solve with KLU, dc_slow and the start-up bench's slow-scan pass limit their steps to a fortieth of the period outside the start-up ramp and brown-out, the dc benches judge from 8 clocks after each input step and 32 after the clock starts (427 clocks a run), dc_slow's run at fast-scan bias is made at its nominal tt run alone, and the toggle bench runs 32 fast-scan clocks before its first mode change. A sign-off run of commit 5c78b21 with them (`.ci/run` in a fresh clone with an empty HOME, 8 cores, nothing else running) ended SIGNOFF PASS for both configurations after 89 minutes (5,330 s), with all 58 rows met and every planted fault caught. On a slower machine, where a clock cost about half again as much CPU, the same benches took 140 minutes (commit e15b187), over CI's limit of 120 minutes (timing record). The figures of the run of commit 5c78b21 are those of the table below except these:

| row | tt | ss_cold | ff_hot | run of commit 5c78b21 |
|---|---|---|---|---|
| sinc2 DC error, fast-scan | 0.098 | 0.049 | 0.146 | dc_fast, transistors |
| sinc2 DC error, fast-scan, 4 mismatch samples at tt | 0.049 to 0.195 |  |  | dc_fast, transistors |
| sinc2 DC error, slow-scan, 4 mismatch samples at tt | 0.098 to 0.244 |  |  | dc_slow, transistors |
| model against transistors, mean sinc2 gap, fast-scan | 0.014 | 0.008 | 0.018 | dc_fast, model and transistors |
| model against transistors, mean sinc2 gap, slow-scan | 0.023 | 0.018 | 0.004 | dc_slow, model and transistors |
| common-mode error after start-up, slow-scan | 14.8 | 15.5 | 17.9 | startup |
| sinc2 error 256 clocks after a mode change, to slow / to fast | 0.098 / 0.049 | 0.098 / 0.049 | 0.049 / 0.049 | toggle |
| model replay, rms increment gap of x1 and x2, fast / slow | 0.26 / 0.28 | 0.23 / 0.25 | 0.29 / 0.33 | dc_fast, dc_slow |

| row | limit | tt | ss_cold | ff_hot | bench, source |
|---|---|---|---|---|---|
| sinc2 DC error, fast-scan | 1% FS | 0.098 | 0.098 | 0.146 | dc_fast, transistors |
| sinc2 DC error, slow-scan | 1% FS | 0.098 | 0.049 | 0.098 | dc_slow, transistors |
| sinc2 DC error, fast-scan, 4 mismatch samples at tt | 1% FS | 0.049 to 0.244 |  |  | dc_fast, transistors |
| sinc2 DC error, slow-scan, 4 mismatch samples at tt | 1% FS | 0.098 to 0.195 |  |  | dc_slow, transistors |
| power, fast-scan | 400 uW | 231.8 |  |  | dc_fast, transistors, schematic int1 |
| power, slow-scan (stretch 30 uW) | 50 uW | 21.4 |  |  | dc_slow, transistors, schematic int1 |
| model against transistors, mean sinc2 gap, fast-scan | 0.5% FS | 0.022 | 0.007 | 0.028 | dc_fast, model and transistors |
| model against transistors, mean sinc2 gap, slow-scan | 0.5% FS | 0.011 | 0.011 | 0.003 | dc_slow, model and transistors |
| model SNDR, -6 dBFS, 1 Hz to 4 kHz (stretch 84 dB) | 78 dB | 88.7 | 89.3 | 87.8 | model |
| model SNDR, -6 dBFS, 1 Hz to 500 Hz | 78 dB | 87.8 | 88.4 | 86.9 | model |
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
| sinc3 words that differ from the exact sinc3 of the model's bits, or from the DC input by over 1% FS | 0 | 0 of 175 |  |  | logic, RTL in Icarus |
| sinc3 output bits unknown after reset | 0 | 0 |  |  | logic, RTL in Icarus |
| sinc3 routing, antenna and kit DRC violations | 0 | 0 |  |  | flow, routed layout |
| sinc3 setup slack, slow / fast library, 5% derate | 0 ns | 190.27 / 192.49 |  |  | flow, routed layout |
| sinc3 hold slack, slow / fast library, 5% derate | 0 ns | 0.371 / 0.097 |  |  | flow, routed layout |

The project's own rows of the same run, each met:

| row | bound | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| model replay, rms increment gap of x1 and x2, fast / slow | 0.5 mV | 0.26 / 0.28 | 0.23 / 0.25 | 0.29 / 0.32 | dc_fast, dc_slow |
| sinc2 window positions judged, +0.25 / -0.5 FS, every corner and sample | 64 | 66 / 69 | 66 / 69 | 66 / 69 | dc_fast, dc_slow |
| a1, a2, b2 fast-scan | 0.2 and 0.08 within 3% | 0.20019, 0.20113, 0.08025 |  |  | loop |
| a1, a2, b2 slow-scan | 0.2 and 0.08 within 3% | 0.20015, 0.20133, 0.08026 |  |  | loop |
| x2's movement in phase 1, fast / slow | 5 mV | 1.09 / 1.18 |  |  | loop |
| clock non-overlap, smallest of both edges and rates | 5 to 10 ns | 6.73 | 7.63 | 6.43 | clkgen, schematic |
| largest excursion of a clock-generator net beyond the rails | 300 mV | 55 | 54 | 44 | clkgen, schematic |

All five planted faults were caught: the Miller capacitors (ota1_pm_fast, 28.8 to 35.4 deg), OTA1's fast-scan bias branch with 3 of its 30 fingers (model_sndr_fast, 74.9 to 76.4 dB), the sinc3's second comb subtracting the wrong delay register (logic_bench, 214 failures), and in the int1 configuration a left-out Cs1 unit (cin_match) and the Ci1 halves crossed (gain_fast).

The extracted integrator clocked in each mode (int1 configuration, same run): per-clock gain 0.20006 to 0.20013, settling at most 0.235 mV fast and 0.034 mV slow over the last tenth of phase 2, output common mode within 46.6 mV of VCM, cin_match 0.15 to 0.17%, offset referred to the input +0.07 to +0.16 mV at the three corners. The layout before it carried -8.8 to -12.6 mV of offset from switch lines coupled onto one side's top plates (*Design failures*, Coupling offset of the drawn first integrator).

These figures come from the blocks' own benches, run through `signoff sim` at tt outside the sign-off run:

| block | figure | value | run |
|---|---|---|---|
| OTA1 in its phase-2 network | GBW, slew (differential), fast / slow | 15.4 MHz, 14.1 V/us / 1.70 MHz, 0.80 V/us | blocks bench, tt, extracted OTA |
| OTA2 in its phase-2 network | GBW, slew, fast / slow | 9.5 MHz, 6.5 V/us / 0.89 MHz, 0.39 V/us | same |
| OTA1 | white noise, flicker corner, fast / slow | 33 nV/rtHz, 26 kHz / 109 nV/rtHz, 3.4 kHz | same |
| comparator | offset and hysteresis | below the 0.13 mV step of the bench's fine ramp in both modes | same |
| IC fit | Ispec per square, n (NMOS / PMOS) | 281 nA, 1.34 / 117 nA, 1.53 | ic bench, tt |
| OTA1 | input-pair IC, fast / slow | 1.60 to 1.63 / 0.095 to 0.108 | operating point of OTA1 in the whole modulator, tt (ic_op bench) |
| modulator | slow-scan power held at fast-scan bias | 194.8 uW (21.4 uW at slow-scan bias) | dc_slow, tt, second transient, schematic int1, in the sign-off run above |

The IC figures are from `make ic` at commit 26e354e (schematic OTA in the ic_op bench); an earlier record of the same fit read 270 nA and 1.32 for the NMOS, and what moved it was not looked into.

## Getting started

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), tclsh 8.6 with tcllib, GNU make, setarch and timeout (util-linux, coreutils), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and `signoff`, the sign-off command of this project's flow. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the whole modulator in fast-scan mode with DC inputs of +0.25 and -0.5 FS at the typical corner, one simulation of about 24 CPU minutes in the last sign-off run, followed by the block benches and the real-number model on the same inputs (about 90 s). It prints the worst sinc2 error of each input, the mean sinc2 output of each input, the power, the gap between the mean sinc2 outputs of model and transistors, and the model's replay of the transistors' integrator increments:

    make demo

Build everything from source, run the Tcl tests and run both sign-off configurations side by side (89 minutes on the 8 cores of the last run, and 140 minutes, over CI's 120-minute limit, on a machine where a clock costs half again as much; `.ci/run` refuses a machine with fewer cores):

    make test

The first integrator is drawn by one Magic script with the kit's device generators. The following builds its layout under build/layout (int1 and the leaves ota, cmfb and tgate, each as GDS) and signs it off on its own, with the kit's DRC deck, netgen LVS, its input-capacitance rows and the rows of the extracted integrator clocked in each mode; `make picture` writes build/int1.png:

    make signoff-int1

`make logic` runs the decimator's testbench around the model and its reset testbench in Icarus, and `make flow` takes the decimator through the stock OpenROAD flow into build/flow and prints its violations and slack. `make plots RUN=build/signoff` remakes the datasheet's plots from a sign-off run's files (it installs matplotlib with pip where it is missing), and `make tables RUN=build/signoff` its specification tables. `make ic` prints the fitted specific currents and slope factors and the inversion coefficient of every OTA device in each mode, `make timing` times a 32-clock run of the modulator in each mode (*Timing record*), and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI (*Crossing runs*).

## Layout of the repository

| path | contents |
|---|---|
| cells/ | xschem leaf cells: bias, ota, cmfb, tgate, comparator, clkgen, dacsel, outbuf |
| spice/ | hand-written SPICE above the leaves: int1, int2, dsm |
| model/ | the real-number SystemVerilog model of the modulator and the top that runs it in Icarus |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's OpenROAD flow configuration and constraints |
| layout/ | the Magic scripts that draw int1 and extract the OTA, and the picture script |
| crossings/ | the configuration of the crossing runs, outside CI |
| benches/ | ngspice decks of the benches, their shared fixtures, and the decimator's Icarus testbenches |
| scripts/ | Tcl commands of the dc, block and model benches, and measurement code (sinc2, error, power, agreement, SNDR, IC fit and report) |
| tests/ | tcltest suites, their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet with its tables and plots (doc/plots/, with their generators), design review, design failures, timing record, crossing runs |

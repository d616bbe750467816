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

Figures come from the schematic (no layout is drawn yet), at the typical corner unless a row says otherwise. The sign-off run at all three corners is the reference; signoff/pending lists every row that is not met yet, with its best figure.

RESULTS_TABLE

## Getting started

The project needs ngspice 45, xschem, tclsh 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and `signoff`, the sign-off command of this project's flow. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the whole modulator in fast-scan mode with DC inputs of +0.25 and -0.5 FS at the typical corner. It prints the worst sinc2 error of each input, the mean sinc2 output and the power:

    make demo

Build everything from source, run the Tcl tests and the whole sign-off:

    make test

`make ic` prints the fitted specific currents and slope factors and the inversion coefficient of every OTA device in each mode, and `make timing` times a 32-clock run of the modulator in each mode.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | xschem leaf cells: bias, ota, cmfb, tgate, comparator, clkgen, dacsel, outbuf |
| spice/ | hand-written SPICE above the leaves: int1, int2, dsm |
| benches/ | ngspice decks of the benches and their shared fixtures |
| scripts/ | Tcl measurement code (sinc2, error, power, IC fit and report) |
| tests/ | tcltest suites, their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, timing record |

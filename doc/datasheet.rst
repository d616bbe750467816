DonDualBias delta-sigma modulator
=================================

DonDualBias digitises the differential output of the programmable-gain amplifier of an electrochemical voltammetry sensor chip.
It is a fully differential, second-order, 1-bit, discrete-time delta-sigma modulator in IHP SG13G2 sg13_hv devices at 3.3 V, followed by a sinc3 decimate-by-256 filter in sg13g2_stdcell at 1.2 V.
One pin, MODE, selects the clock plan and the amplifier bias together.
In fast-scan mode the OTAs run at 16 times their slow-scan current with their input pairs in moderate inversion, and in slow-scan mode the input pairs sit in weak inversion, so the slow-scan modulator draws about a tenth of the fast-scan power at the same resolution (schematic first integrator; the wiring of the drawn integrator's phase and select lines raises the power in both modes, *Modes*).
Offset is untrimmed.

Block diagram
-------------

::

   INP,INN ──▶ Σ ─▶ ∫ int1 ──▶ Σ ─▶ ∫ int2 ──▶ comparator ─▶ SR latch ─▶ D ──▶ outbuf ─▶ DOUT, CLKD ─▶ sinc3 ─▶ 25-bit words
               ▲ -D·Vref       ▲ -0.4·D·Vref                              │
               └───────────────┴──────────── 1-bit DAC (REFP/REFN) ◀──────┘
   CLK ─▶ clkgen (φ1, φ2, early φ1e, φ2e)     IBIAS, MODE ─▶ bias ─▶ OTA currents

Both integrators are bottom-plate sampled switched-capacitor integrators with Cs/Ci = 0.2 in cap_cmim (Cs1 = 1 pF).
The second integrator has its own DAC capacitor Cd2 = 0.4·Cs2, so the loop realises a1 = a2 = 0.2 and b2 = 0.08.
Each OTA is a fully differential two-stage Miller amplifier with a PMOS input pair, a class-AB output stage and switched-capacitor common-mode feedback.
The quantizer is a clocked latch comparator followed by an SR latch.
A non-overlapping clock generator derives the two phases and their early copies from CLK.
A mode-switched mirror network, fed by the single 1 µA reference current, biases both OTAs.
The output buffer shifts D and the decimator clock into the VDDD domain.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 3.3 V, 0 V
     - modulator supply and ground
   * - VDDD
     - supply
     - 1.2 V
     - output buffer and decimator supply
   * - INP, INN
     - in
     - VCM ± 0.75 V at full scale
     - differential input, full scale ±1.5 V
   * - VCM
     - in
     - VDD/2
     - common-mode reference
   * - REFP, REFN
     - in
     - VCM + 0.75 V, VCM - 0.75 V
     - DAC references
   * - IBIAS
     - in
     - 1 µA drawn from a diode-connected PMOS on VDD
     - bias reference
   * - CLK
     - in
     - 0 to VDD
     - modulator clock, 2.048 MHz or 250 kHz
   * - MODE
     - in
     - 0 to VDD
     - 1 for fast-scan, 0 for slow-scan
   * - DOUT
     - out
     - 0 to VDDD
     - bitstream, valid at the rising edge of CLKD
   * - CLKD
     - out
     - 0 to VDDD
     - decimator clock, rising at the falling edge of CLK

The decimator's ports are listed under *Decimator*.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
     - unit
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 85
     - °C
   * - differential input
     - -1.5
     -
     - 1.5
     - V
   * - IBIAS
     -
     - 1
     -
     - µA

The sign-off corners are tt (3.3 V, 27 °C), ss_cold (ss devices, wcs resistors and capacitors, 3.0 V, 0 °C, VDDD 1.08 V) and ff_hot (ff devices, bcs, 3.6 V, 85 °C, VDDD 1.32 V).

Modes
-----

.. list-table::
   :header-rows: 1

   * -
     - fast-scan
     - slow-scan
   * - MODE
     - 1
     - 0
   * - clock fs
     - 2.048 MHz
     - 250 kHz
   * - signal band
     - 4 kHz
     - 500 Hz
   * - oversampling ratio
     - 256
     - 250
   * - sinc3 word rate
     - 8 kHz
     - 976.6 Hz
   * - OTA bias, in slow-scan units
     - 16
     - 1
   * - OTA1 input-pair inversion coefficient at tt
     - 1.60 to 1.63
     - 0.095 to 0.108
   * - power at tt, 3.3 V, bias current included, schematic first integrator
     - 231.8 µW
     - 21.4 µW

The inversion coefficients come from ``make ic`` at commit 26e354e (the operating point of OTA1 in the whole modulator, schematic OTA, and a fit of the specific current of the sg13_hv devices at tt).
The powers come from dc_fast and dc_slow at tt in the sign-off run named under *Performance*.
The runs use the schematic first integrator. The wiring of the drawn integrator's phase and select lines, which they leave out, raises the power in both modes.
In slow-scan mode the decimator's words cover 488 Hz of the 500 Hz band.
The SNDR figures are computed from the bitstream over the whole band.

MODE and CLK may change while the modulator runs.
The sinc2 output of the bitstream is back within 1% of full scale 256 clocks after the change, in either direction.

Power at the two biases
-----------------------

The slow-scan bias is what makes slow-scan mode cheap, not the slower clock alone.
dc_slow measures the same modulator twice at 250 kHz, once with the slow-scan bias and once with MODE held high so that it keeps the fast-scan bias.

.. list-table::
   :header-rows: 1

   * - clock
     - bias
     - power at tt
   * - 2.048 MHz
     - fast-scan
     - 231.8 µW
   * - 250 kHz
     - fast-scan
     - 194.8 µW
   * - 250 kHz
     - slow-scan
     - 21.4 µW

The slow-scan bias saves 173.4 µW (a factor of 9.1) at the same clock.
The figures are dc_slow's ``power_uw`` and ``power_fastbias_uw`` and dc_fast's ``power_uw`` at tt in the sign-off run of commit 74eccbd (schematic netlists with the OTA, CMFB and transmission gates from their capacitance-only extraction), each the mean supply power from VDD and VDDD including the 1 µA bias current.
The runs use the schematic first integrator. The wiring of the drawn integrator's phase and select lines, which they leave out, raises the power in both modes.

Decimator
---------

The decimator is a CIC sinc3 filter with three integrators at the bit rate, three combs at the word rate, a decimation of 256 and 25-bit registers that wrap modulo 2^25.
It samples DOUT at the rising edge of CLKD.
rst_n clears every register at once and is released through a two-stage synchroniser, so the integrators take their first bit at the third rising edge of CLKD after rst_n rises.

.. list-table::
   :header-rows: 1

   * - port
     - width
     - function
   * - clk
     - 1
     - CLKD
   * - rst_n
     - 1
     - asynchronous reset, active low
   * - din
     - 1
     - DOUT
   * - dout
     - 25
     - decimated word, updated with valid
   * - valid
     - 1
     - high for one clock with each new word

A word is the sum of the last 766 bits weighted by the sinc3 kernel, whose weights add up to 2^24, so an input u in units of full scale reads

   dout = 2^24 · (1 + u) / 2

on average, from 0 at -FS to 2^24 at +FS.
The first word appears with valid at the 258th rising edge of CLKD after rst_n rises, and later words every 256 edges.
Each word holds the bits sampled up to three edges before the edge that raises valid.
The first two words after reset hold fewer than 766 bits, so settled words start with the third.
dout holds its value between words.

Decimator implementation
------------------------

The filter is synthesised and placed and routed by the stock OpenROAD flow on sg13g2_stdcell (``make flow``, or the flow bench of the sign-off).
The flow repairs timing at the slow (1.08 V, 125 °C) and the fast (1.32 V, -40 °C) libraries, and the slack is then read from the routed design with its extracted parasitics, one library at a time, with a 5% derate on cell and net delays.
din is constrained to change between 244 and 294 ns after the sampling edge, since DOUT changes at the falling edge of CLKD and reaches the filter through the comparator's latch and the level shift.
In the dc_fast runs of the sign-off run of commit 74eccbd (schematic, tt, ss_cold and ff_hot) DOUT crossed VDDD/2 255.3 to 259.2 ns after each rising edge of CLKD, inside that window. In slow-scan mode the same edges lie about 2 µs apart, so the fast-scan constraint is the harder one.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - standard cells, without fill
     - 1,606 (186 flip-flops)
   * - cell area
     - 24,611 µm²
   * - core
     - 222.2 µm × 219.2 µm
   * - routing, antenna and kit DRC violations
     - 0
   * - worst setup slack, slow / fast library
     - 190.27 ns / 192.49 ns
   * - worst hold slack, slow / fast library
     - 0.371 ns / 0.097 ns

The figures are from the flow bench of the sign-off run of commit 74eccbd (routed layout).
The setup slack is large because the clock period is 488 ns, and the worst setup path runs from din to the first integrator.
The kit's KLayout deck is run without its density rules, since the block carries no metal fill of its own.
The decimator's layout is not checked by LVS, because the stock flow's LVS step fails as installed on this kit.

Performance
-----------

The table lists every row of the specification with its limit and the worst figure over the corners and mismatch samples that the row covers.
The figures come from one whole sign-off run, ``.ci/run`` in a fresh clone of commit 74eccbd with an empty HOME on 8 cores, which took 81 minutes and ended SIGNOFF PASS for both configurations with every planted fault caught.
No row is pending.
Source names what was simulated: the schematic is the netlist of the xschem leaves and the SPICE levels above them, with the drawn OTA, CMFB and transmission gates simulated from their capacitance-only extraction (extracted OTA where the OTA bench alone is run); the model is the real-number SystemVerilog model with its parameters from the block benches of the same corner; RTL is the decimator in Icarus; routed layout is the output of the OpenROAD flow.
Noise is an estimate from ``.noise`` plus kT/C, since ngspice has no periodic noise analysis.
The power rows are those of the schematic first integrator. The wiring of the drawn integrator's phase and select lines, which the modulator's runs leave out, raises the power in both modes.

.. include:: spec_dsm.rst

The drawn first integrator is signed off on its own, from its extracted layout.

.. include:: spec_int1.rst

Plots
-----

The plots are made by ``make plots`` from the files of a sign-off run (``RUN``, here the run of commit 74eccbd) and from ``make ic``.

.. figure:: plots/spectrum.png

   Model output spectrum for a -6 dBFS tone in each mode, from the model bench's bitstreams at tt (88.69 dB fast-scan, 87.75 dB slow-scan).

.. figure:: plots/sinc2.png

   Error of every judged sinc2 window of dc_fast and dc_slow at tt against the input, with the 1% FS limit (schematic, drawn cells extracted).

.. figure:: plots/ic.png

   Inversion coefficient of every OTA device in each mode, from the operating point of both OTAs in the whole modulator at tt (schematic OTA, ``make ic`` at commit d13d105).

.. figure:: plots/int1_layout.png

   Layout of the first integrator, drawn by ``layout/int1.tcl``.

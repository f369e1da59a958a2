petite-telemetry-adc datasheet
==============================

petite-telemetry-adc is a second-order switched-capacitor delta-sigma ADC on
SKY130 for on-die voltage and current telemetry in a power-management island.
A fully differential modulator samples at 2.048 MHz and sends one bit a clock
to a sinc3 decimator, which gives 16-bit words at 64 kS/s. The band of
interest is 8 kHz (OSR 128), and the converter is specified for 12 effective
bits over it. Both integrators store their OTA offset on a capacitor equal to
the sampling capacitor while they sample, and subtract it while they
integrate, so the first integrator keeps its accuracy at 1.62 V, slow and
cold, under mismatch.

.. code-block:: text

    inp/inn ─►[ integrator1 ]──X1──►[ integrator2 ]──X2──►[ comparator ]──► bit_out ─►[ decimator ]─► word[15:0]
    1 kΩ      Cs1 Coff1 Ci1  ▲      Cs2 Cd2 Coff2 Ci2 ▲    StrongARM + SR │ ready      sinc3 ÷32, 64 kS/s
              ota1, SC CMFB  │      ota2, SC CMFB     │                  │
                             └──── reference_dac (VREFP/VREFN, selected by y) ◄┘
    clk ─► clock_generator: ph1 ph1e ph2 ph2e and complements      ibias 10 µA ─► bias

The modulator is a transistor-level block (``circuits/modulator.spice`` and
the cells it instantiates) built from ``nfet_01v8``, ``pfet_01v8`` and
``cap_mim_m3_1`` only. The first integrator is drawn (``layout/integrator1.py``)
and every figure that involves it comes from its extraction. The decimator is
synthesisable SystemVerilog (``rtl/decimator.sv``).

Operation
---------

You drive ``clk`` with a 2.048 MHz square wave. ``ph1`` follows the clock
high and ``ph2`` the clock low, with a non-overlap gap between them and early
phases that open the top-plate switches first. In ``ph1`` the first
integrator samples the input on Cs1 while ota1 sits in unity gain and stores
its offset on Coff1. In ``ph2`` the bottom plates of Cs1 move to VREFP or
VREFN as the last decision selects, and the charge goes to Ci1. The second
integrator samples X1 and integrates in the opposite phases. The comparator
strobes on the fall of ``ph1``, and the decision appears on ``bit_out``.

The loop coefficients are a1 = b1 = 1/3, a2 = 1/3 and b2 = 1/9 (Ci1 = 3·Cs1,
Ci2 = 3·Cs2, Cd2 = Cs2/3). This gives a noise transfer function of
(1 − z⁻¹)². Started from zero, the ideal loop keeps both integrator states
within 0.5 V differential for DC inputs up to 0.9 of full scale (largest
states 0.42 V on X1 and 0.43 V on X2), and for the −3 dBFS tone X1 reaches
0.5008 V (``scripts/loop_coefficients.py``). Near that end of the range the
excursions depend on the starting state, and on the transistors at 0.9 of
full scale, slow, 1.62 V, 0 C, the second integrator leaves its OTA's swing
after a DC start while the ones density stays correct.

The ones density of ``bit_out`` is (1 + x)/2, where x is the differential
input as a fraction of full scale (±0.6 V). The decimator turns it into the
unsigned code 16384·(1 + x).

Ports
-----

Modulator (``circuits/modulator.spice``):

============ ========= =====================================================
Port         Direction Description
============ ========= =====================================================
vdd          supply    1.62 to 1.98 V
vss          supply    ground
inp, inn     input     differential input, 0.9 V common mode, ±0.6 V full
                       scale, each from a source of up to 1 kΩ
vrefp        input     1.2 V reference, through up to 1 kΩ
vrefn        input     0.6 V reference, through up to 1 kΩ
ibias        input     10 µA bias current into the pin, through up to 1 kΩ
clk          input     2.048 MHz clock, full swing, through up to 1 kΩ
bit_out      output    modulator decision, 1 for y = +1, valid after the
                       fall of clk
============ ========= =====================================================

Decimator (``rtl/decimator.sv``):

============ ========= ===== ================================================
Port         Direction Width Description
============ ========= ===== ================================================
clk          input     1     modulator clock, 2.048 MHz
rst_n        input     1     synchronous reset, active low
bit_in       input     1     modulator decision (``bit_out``)
word         output    16    filter output, unsigned, held until the next word
word_valid   output    1     asserted for one clock when a new word is on word
============ ========= ===== ================================================

Operating conditions
--------------------

=================================== ================= =======================
Quantity                            Range             Note
=================================== ================= =======================
supply vdd                          1.62 to 1.98 V
junction temperature                0 to 110 C
clock                               2.048 MHz         duty cycle 50 ± 6%
references                          1.2 V and 0.6 V   difference sets full
                                                      scale
input common mode                   0.9 V
bias current                        10 µA
=================================== ================= =======================

At 1.98 V every 1.8 V transistor runs 30 mV past the range in which the kit's
models are valid (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS
FET, section "Operating Voltages where SPICE models are valid": VDS and VGS
0 to 1.95 V, VBS +0.3 to -1.95 V). Figures at fast, 1.98 V are simulated
30 mV outside that range.

The design rule is that no transistor sees more than vdd between its drain,
gate and source, and no capacitor more than vdd across its plates, with
50 mV for edge overshoot. The bulk is judged apart: once the channel has
formed, the oxide of a bootstrapped nfet sees the channel, and its gate sits
vdd above the channel and so more than vdd above its grounded p-well by
design. The modulator does not yet meet the rule at any corner. The worst pair
stands 0.22 to 0.50 V over vdd in the simulations (``bash .ci/run`` on a
clean clone of c4dfb5e), mostly at logic edges and in the first clock after a
DC start (``signoff/pending`` lists the figures).

The references may be applied before the supply. The VREFP switches sit in an
n-well tied to VREFP, so no p+ diffusion on VREFP is forward-biased while vdd
is low, and the island is not powered through the reference pin. With vdd
below 0.4 V the modulator draws at most 1 µA from VREFP. Do not apply the
input before the supply beyond the references' range (0.6 to 1.2 V), since
the input switches are nfets whose body is vss.

Timing
------

The comparator decides within 10 ns of the fall of ``ph1`` at 1 mV of input,
and the first integrator then has the rest of ``ph2`` to settle, so a late
decision only shortens its settling time. The reference switches close on
``ph2`` and the comparator's ready signal, so VREFP and VREFN are never shorted
while the latch flips.

After the supply reaches its level, both integrators reach their common mode
within a few clocks (the start-up row allows 32). The decimator's sinc3
response spans 94 input clocks, so the first word that you use should be the
fourth after reset or after the modulator has started.

Results
-------

The table is written by ``make results`` (``scripts/results_table.py``) from
the report of a whole ``signoff run signoff/adc.toml``. The model rows run
the real-number model with parameters that the same bench takes from block
simulations at the row's corner, with the first integrator extracted.

.. results: generated by scripts/results_table.py, do not edit by hand

All figures below come from the whole `signoff run signoff/adc.toml` inside `bash .ci/run` on a clean clone of c4dfb5e, 2026-12-27.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst case
     - Where
     - Simulated on
     - Status
   * - model ones-count minus transistor ones-count over 192 clocks, x = +0.6
     - at least -4, at most 4
     - 0 counts
     - typical
     - model, parameters from integrator1 extracted
     - met on the schematic
   * - SNDR in 8 kHz on the bitstream, -3 dBFS tone near 1 kHz, model
     - at least 74
     - 81.237 dB
     - slow_hot
     - model, parameters from integrator1 extracted
     - met on the schematic
   * - SNDR in 8 kHz, model, stretch
     - at least 80
     - 81.237 dB
     - slow_hot
     - model, parameters from integrator1 extracted
     - met on the schematic (stretch)
   * - ones-density error over 192 clocks after 32 of settling, x = -0.6, 0, +0.6
     - at least -0.03, at most 0.03
     - -0.002083
     - typical x=-0.6
     - integrator1 extracted
     - met on the schematic
   * - ones-density error at the typical corner, x = -0.6, 0, +0.6
     - at least -0.03, at most 0.03
     - -0.002083
     - typical x=-0.6
     - integrator1 extracted
     - met on the schematic
   * - supply current of the whole modulator
     - at most 660
     - 304.71 uA
     - typical x=0.0
     - integrator1 extracted
     - met on the schematic
   * - first OTA open-loop DC gain
     - at least 60
     - 67.672 dB
     - slow_hot
     - integrator1 extracted
     - met on the schematic
   * - first integrator residual input offset after offset storage, no trim
     - at least -1, at most 1
     - 0.36262 mV
     - slow_cold sample 15
     - integrator1 extracted
     - met on the schematic
   * - first integrator residual input offset, stretch
     - at least -0.3, at most 0.3
     - 0.36262 mV
     - slow_cold sample 15
     - integrator1 extracted
     - missed on the schematic (stretch)
   * - first integrator settling of a full-scale sampled step to 0.1%
     - at most 200
     - 114.71 ns
     - slow_hot
     - integrator1 extracted
     - met on the schematic
   * - clocks from the supply reaching its level until both integrators run at their common mode
     - at most 32
     - 4 clocks
     - typical
     - integrator1 extracted
     - met on the schematic
   * - routing and DRC violations of the decimator's stock flow
     - at most 0
     - 0 violations
     - typical
     - RTL and its flow
     - met
   * - worst setup slack at the slow and fast corners with 5% derate
     - at least 0
     - 369.79 ns
     - typical
     - RTL and its flow
     - met
   * - worst hold slack at the slow and fast corners with 5% derate
     - at least 0
     - 0.26 ns
     - typical
     - RTL and its flow
     - met
   * - self-checking decimator bench, failed checks
     - at most 0
     - 0 checks
     - typical
     - RTL and its flow
     - met
   * - decimator outputs unknown after reset in Icarus
     - at most 0
     - 0 bits
     - typical
     - RTL and its flow
     - met
   * - sinc3 droop at 8 kHz
     - at most 0.7
     - 0.6726 dB
     - typical
     - RTL and its flow
     - met
   * - first OTA differential loop phase margin, the worse of its sampling and integrating phases
     - at least 60
     - 87.945 deg
     - fast_cold
     - schematic
     - met on the schematic
   * - first OTA common-mode loop phase margin, the worse of its two phases
     - at least 45
     - 89.02 deg
     - fast_cold
     - schematic
     - met on the schematic
   * - second OTA differential loop phase margin, the worse of its sampling and integrating phases
     - at least 60
     - 84.275 deg
     - fast_cold
     - schematic
     - met on the schematic
   * - second OTA common-mode loop phase margin, the worse of its two phases
     - at least 45
     - 94.103 deg
     - slow_cold
     - schematic
     - met on the schematic
   * - largest voltage between two terminals of any device, drain, gate and source pairs and MIM plates, less vdd, over every clock
     - at most 0.05
     - 0.4991 V
     - slow_cold x=0.0
     - integrator1 extracted
     - missed on the schematic
   * - counted decisions against the sign of X2 at their strobe, where X2 is more than 1 mV from zero
     - at most 0
     - 0 decisions
     - typical x=-0.6
     - integrator1 extracted
     - met on the schematic
   * - smallest gap at the switch gates from the last gate of one phase off to the first of the other on, half-supply crossings
     - at least 0.1
     - 1.4821 ns
     - fast_cold x=0.6
     - integrator1 extracted
     - met on the schematic
   * - largest voltage between two terminals of any device less vdd, over the start-up from 0 V
     - at most 0.05
     - 0.33665 V
     - fast_cold
     - integrator1 extracted
     - missed on the schematic
   * - mean current back into VREFP over the start-up from 0 V, references applied first
     - at most 5
     - 0.1845 uA
     - typical
     - integrator1 extracted
     - met on the schematic
   * - mean current back into VREFN over the start-up from 0 V, references applied first
     - at most 5
     - 2.5942 uA
     - slow_cold
     - integrator1 extracted
     - met on the schematic
   * - clocks from the supply reaching its level until each integrator's common mode stays within 5 mV of its final value at the end of both phases
     - at most 16
     - 6 clocks
     - typical
     - integrator1 extracted
     - met on the schematic
   * - comparator input offset, which shifts the second integrator's centre, bounded by its linear swing
     - at least -50, at most 50
     - -20.316 mV
     - slow_cold sample 16
     - schematic
     - met on the schematic
   * - first integrator residual input offset without mismatch, extracted, the layout's own share
     - at least -0.3, at most 0.3
     - 0.038633 mV
     - slow_cold
     - integrator1 extracted
     - met on the schematic
   * - first integrator output common mode after the switching edges of each phase, its swing past the final value after the peak, in percent of the peak, extracted
     - at most 23
     - 31.406 %
     - slow_cold
     - integrator1 extracted
     - missed on the schematic
   * - first integrator overshoot of the full-scale sampled step past its final value, in percent of the step
     - at most 9
     - 1.0146e-05 %
     - fast_cold
     - integrator1 extracted
     - met on the schematic
   * - first integrator excursions of the full-scale sampled step beyond its 0.1% band, on alternating sides of the final value
     - at most 2
     - 0 excursions
     - typical
     - integrator1 extracted
     - met on the schematic
   * - first OTA, smallest margin of a saturated device above its Vdsat at the largest state swing
     - at least 50
     - 86.066 mV
     - slow_cold
     - schematic
     - met on the schematic
   * - second OTA, smallest margin of a saturated device above its Vdsat at the largest state swing
     - at least 50
     - 85.985 mV
     - slow_cold
     - schematic
     - met on the schematic
   * - comparator decision time at 1 mV
     - at most 10
     - 6.3435 ns
     - slow_cold
     - schematic
     - met on the schematic
   * - largest on-resistance of the bootstrapped switch from 0.55 to 1.25 V
     - at most 1000
     - 401.67 ohm
     - slow_hot
     - schematic
     - met on the schematic
   * - largest on-resistance of the output transmission gate from 0.65 to 1.15 V
     - at most 10000
     - 8834.4 ohm
     - slow_cold
     - schematic
     - met on the schematic
   * - largest on-resistance of the second integrator's Cd2 plate short from 0.6 to 1.2 V
     - at most 10000
     - 8834.4 ohm
     - slow_cold
     - schematic
     - met on the schematic
   * - input sampling network, full scale over its largest deviation from a straight line
     - at least 80
     - 97.086 dB
     - fast_cold
     - schematic
     - met on the schematic
   * - non-overlap gap between the two phase groups
     - at least 1, at most 8
     - 2.1399 ns
     - fast_cold
     - schematic
     - met on the schematic
   * - lead of the early phase over its phase at the falling edge
     - at least 0.5
     - 1.2918 ns
     - fast_cold
     - schematic
     - met on the schematic
   * - non-overlap gap from phase 2 falling to early phase 1 rising
     - at least 1, at most 8
     - 2.2202 ns
     - fast_cold
     - schematic
     - met on the schematic
   * - lead of early phase 2 over phase 2 at the falling edge
     - at least 0.5
     - 1.3521 ns
     - fast_cold
     - schematic
     - met on the schematic
   * - time both reference selects of the first integrator are on
     - at most 0
     - 0 ns
     - slow_cold x=-0.6
     - integrator1 extracted
     - met on the schematic
   * - lowest input common mode of the second OTA while the modulator runs
     - at least 0.8
     - 0.89296 V
     - slow_cold x=-0.6
     - integrator1 extracted
     - met on the schematic
   * - current drawn from VREFP while vdd is below 0.4 V, references applied first
     - at most 1
     - 0.071123 uA
     - fast_cold
     - integrator1 extracted
     - met on the schematic

.. end of results

Error budget
------------

The in-band noise at −3 dBFS splits into the kT/C noise of sampling
(4kT/Cs1) and of offset storage (2kT/Coff1), the noise of ota1, and
quantisation with the loop's own errors. The table below takes each term from
the model's parameters at slow, 1.62 V, 110 C, where the SNDR row is judged,
divided by the oversampling ratio, and the quantisation share from the same
model run with its noise terms set to zero. The OTA term is an estimate from
``.noise`` of ota1 in its sampling and its integrating network, because
ngspice has no periodic noise analysis. The terms are not exactly additive:
the noise dithers the quantiser, so the model with every term in reads a
little less noise than their sum.

.. include:: datasheet_figures.rst

The OTA estimate is the largest term, about four times the 1.4e-10 V² that the
noise budget allowed for it, so the model meets the 74 dB row with about 7 dB to
spare and sits 0.6 dB above the 80 dB stretch row at slow, 1.62 V, 110 C.

Curves
------

The curves are made by ``make datasheet-figures``
(``scripts/datasheet_figures.py``), outside CI, from the model with the
parameters that ``model_sndr`` measures at slow, 1.62 V, 110 C and at
typical, and from a whole sign-off run's ``values.csv``. The curves below
were made on 2026-12-27 in a clean clone of 98e0a7d, on the current layout.
The transistor points come from the ``values.csv`` of ``bash .ci/run`` in
that clone (2026-12-27).

.. figure:: model_spectrum.png

   Output spectrum of the model at slow, 1.62 V, 110 C, −3 dBFS at
   968.75 Hz, 65536 clocks. The dashed line is the 8 kHz band edge.

.. figure:: sndr_sweep.png

   SNDR in 8 kHz against the amplitude of the input tone.

.. figure:: ones_density.png

   Ones-density error against the DC input, from the model at slow, 1.62 V,
   110 C and from the transistors with the first integrator extracted.

.. figure:: settling.png

   Output of the extracted first integrator during its largest integrating
   step, at slow, 1.62 V, 110 C, its worst corner.

.. figure:: integrator1_layout.png

   Layout of the first integrator, 312.9 µm × 367.5 µm.

Decimator
---------

The sinc3 filter has a 94-tap impulse response and decimates by 32. Its droop
at 8 kHz is 0.673 dB by formula, and the decimator bench measures it from the
RTL's own impulse response. The filter's zeros at multiples of 64 kHz remove
the modulator's shaped noise that would alias into the band. Reset is
synchronous, and both outputs are 0 one clock after ``rst_n`` falls.

The stock OpenROAD flow for sky130hd closes the decimator at the slow and the
fast corner with a 5% derate (``flow/run.sh``). The clock period of 488 ns
leaves hundreds of nanoseconds of setup slack.

Limitations
-----------

The residual input offset of the first integrator reads -0.36 to +0.36 mV
over the 20 mismatch samples at slow, 1.62 V, 0 C on the extraction
(``signoff sim signoff/adc.toml integrator1_offset --corner slow_cold
--samples 20``, 2026-12-27), inside the 1 mV row, and two samples lie outside
the 0.3 mV stretch row. You should calibrate the offset out at start-up where
you need 0.3 mV or better. The settling row of the drawn first
integrator on its own (``signoff/integrator1.toml``) is still open, because
its bench also simulates the bias, the clock generator and the second
integrator, which are not drawn. The noise of the first OTA in the error
budget is an estimate from ``.noise``, since ngspice has no periodic noise
analysis. At 0.9 of full scale the second integrator can leave its OTA's
swing after a DC start (see Operation).

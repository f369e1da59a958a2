Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. Each finding below came with a failing case. The
table gives its severity, the fix, the bench or run that covers it and that
run's result at the time of writing. Figures are schematic unless marked
otherwise, and each names the ``signoff`` run that produced it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - Transmission gates have a dead zone at 0.9 V at slow_cold (16 kohm
       for 10/20 um), which puts slow poles in the integrator loops.
     - blocking
     - Summing nodes and Cs2 top plates reset to VREFN through nfets, Ci
       opened on the summing-node side, bootstrapped nfets for input
       sampling and unity gain (the latter boosted from VREFN),
       transmission gates only on OTA outputs and on Cd2's plate short.
     - ``switch_resistance`` at slow_cold; the rows run at every corner.
     - At slow_cold the bootstrapped switch reads 314 ohm at most over 0.55
       to 1.25 V, the unity-gain boosted switch 1.36 kohm and the output
       transmission gate 8.8 kohm at most over 0.65 to 1.15 V (the whole
       ``signoff run`` of 2026-12-26; the boosted figure from ``signoff sim``
       of ``switch_resistance`` at slow_cold). Met.
   * - The DAC connects the old decision when the comparator is late, and a
       metastable StrongARM can short VREFP to VREFN.
     - serious
     - Cs1 reference switches close on ph2 AND ready AND y, ready from the
       StrongARM outputs having separated and delayed past the latch, yb an
       inverted copy of y.
     - ``integrator1_settling`` with ready 10 ns late; ``modulator_dc``
       prints ``ref_overlap_ns`` (time both selects are on).
     - Settling 74 to 96 ns at the four corners with ready 10 ns late;
       reference selects on together for 0 ns at slow_cold, x = -0.6, 0, +0.6
       (the whole ``signoff run`` of 2026-12-26). Met.
   * - Stability was judged only in the integrating phase, while the
       unity-gain phase is lighter loaded and faster.
     - serious
     - Phase-margin rows take the worse of both phase networks.
     - ``ota_stability``
     - Worst of both phases: ota1 88 deg DM and 102 deg CM, ota2 82 deg DM
       and 112 deg CM, at fast_cold and slow_hot (the whole ``signoff run``
       of 2026-12-26). Met.
   * - Coefficients a2 = 3/5, b2 = 1/5 let X2 reach 0.9 V, beyond the OTA
       swing, and the gain bench looked only at +-0.1 V.
     - serious
     - a1 = b1 = 1/3, a2 = 1/3, b2 = 1/9. The gain bench takes the lowest
       incremental gain over +-0.25 V per side.
     - ``scripts/loop_coefficients.py`` and its tests;
       ``integrator1_gain``.
     - Largest state of the ideal loop 0.42 V (X1) and 0.43 V (X2) at DC up
       to 0.9 of full scale, 0.5008 V (X1) for the -3 dBFS tone
       (``scripts/loop_coefficients.py``; the tone case is a listed miss of
       its tests by 0.8 mV). Lowest incremental gain of ota1 over +-0.25 V
       per side 64.7 dB at slow_hot (the whole ``signoff run`` of
       2026-12-26). Gain met.
   * - The settling bench stepped from an empty Ci1, a smaller step than
       the loop makes, and gm falls 19% from 0 C to 110 C.
     - serious
     - The bench preloads X1 to 0.1 V and steps by 0.4 V against the
       opposite reference, with ready 10 ns late, at every corner.
     - ``integrator1_settling``
     - 74 to 96 ns to 0.1%, worst at slow_hot, against 200 ns (the whole
       ``signoff run`` of 2026-12-26). Met.
   * - Quantization noise was underestimated at 1.4e-10 V^2.
     - serious for the stretch row
     - Budget restated from the ideal loop over tones and phases.
     - ``scripts/loop_coefficients.py``
     - Ideal in-band quantization noise 1.9e-10 to 3.9e-10 V^2 over tones and
       phases, a worst SQNR of 83.6 dB (``scripts/loop_coefficients.py``).
   * - References present before the supply forward-bias VREFP p+ in a vdd
       n-well and back-power the island.
     - serious
     - Every pfet on VREFP (reference DAC, CMFB refresh) has its n-well on
       VREFP.
     - ``modulator_startup`` applies the references and clock 1 us before
       the supply ramps and prints the VREFP current while vdd is below
       0.4 V.
     - 0.006 to 0.010 uA drawn from VREFP while vdd is below 0.4 V at the
       four corners, against 1 uA (the whole ``signoff run`` of 2026-12-26);
       192 uA before the fix. Met.
   * - CI wall time, with a 0.5 ns forced step and faults aimed at long
       benches.
     - serious
     - The step may grow to 1 ns between edges. Circuit faults aim at block
       benches.
     - The slow_cold ``modulator_dc`` run is timed in the design notes.
     - A 224-clock slow_cold ``modulator_dc`` run takes about 6.7 minutes
       with eight in parallel, at trapezoidal steps with KLU; the whole run
       took 24 minutes on 8 cores (the whole ``signoff run`` of 2026-12-26).
       The block fault ``comparator_slow_ready`` reruns the short
       ``comparator_resolve`` bench. The model fault
       ``input_switch_unboosted`` reruns ``model_sndr`` at its one corner,
       parameter decks and model only, rather than ``model_agreement`` with
       its two transistor modulators; CI time stays listed in
       ``signoff/pending``.
   * - Input sampling distortion is invisible to the SNDR row, which runs on
       the model at slow_hot.
     - serious
     - Bootstrapped input switches.
     - ``switch_resistance`` prints the sampling linearity at slow_cold.
     - 96.3 dB at slow_cold against 80 dB (the whole ``signoff run`` of
       2026-12-26). Met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - Cs2 and Cd2 had no rest level. Parked on VREFN they move common-mode
       charge, which pulls ota2's inputs from 0.9 V to about 0.75 V and
       starves its tail at slow_cold.
     - serious
     - Cs2's input plates stay on X1 in both phases: in ph1 the first OTA is
       in unity gain, so X1 is at its common mode and Cs2 hands over only
       its sampled charge, while its plates hold the summing node's common
       mode at VREFN. Cd2's plates are shorted to each other in ph2 through
       a transmission gate, which is never in its dead zone while it moves
       charge, because its two plates differ by 0.6 V. Shorting Cs2's plates
       in ph1 was tried first and left the summing node's common mode set by
       Ci2 alone (see the design notes).
     - ``modulator_dc`` prints ``ota2_input_cm_min_v``.
     - Settled input common mode of ota2 0.889 V at least, at slow_cold, x =
       -0.6, 0, +0.6 (the whole ``signoff run`` of 2026-12-26); 0.635 V with
       Cs2's plates shorted in ph1. Met.

Layout and model review
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - The model mixed units, put input-referred noise on the state and used
       the gain error as the pole.
     - serious
     - ``model/modulator_model.sv`` works in volts with b·Vref·y, noise and
       offsets enter as a1·(u + vos + v), the pole is
       λ = 1 − (Cs + Cp)/(Ci·A) and the gain error g is kept apart.
     - Model tests (ones-density at x = −0.6, 0, +0.6, increment variance
       a1²σ², decay by λ1 a clock) and the ``model_agreement`` row.
     - The model tests pass in ``make test``. ``bash .ci/run`` on a clean
       clone of 0f19f06 (2026-12-27) read a count difference of 0 at typical
       and at slow_cold (154 ones of 192 on the model and on the transistors
       at both). Met.
   * - Charge coupled onto the floating gate nets by clock and boost wires
       gives a systematic offset of about 1 mV per fC of p/n difference.
     - serious
     - Every floating net (g, s and ci, each side) runs on a full-width
       track between its own vss shields and on a trunk between shield
       trunks. The unity-gain switches, input switches and CMFB halves are
       drawn as mirror images, and the tracks of nets local to one half are
       packed as mirror images. The driven pairs run on matched full-width
       tracks.
     - Own row ``offset_nominal``: ``integrator1_offset`` without mismatch
       at slow_cold on the extraction, within +-0.3 mV.
     - 0.013 mV at slow_cold on the extraction (``make test`` on a clean clone of 6847971, 2026-12-26). The first two
       layouts read 2.76 and 6.80 mV (design notes). Met. The 20 mismatch
       samples on that extraction read -1.48 to +0.75 mV, because ph1e
       couples 6.7 fF onto each CMFB refresh plate charged to VREFN. With
       those plates shielded, ``signoff sim signoff/adc.toml
       integrator1_offset --corner slow_cold --samples 20`` read -0.37 to
       +0.63 mV (2026-12-26), but the output common mode rose 12 to 23 mV
       and start-up missed at three corners, since ph1e then ran beside the
       refresh top plates charged to VREFN. With the top plates shielded
       too, the common mode sits at 0.900 to 0.903 V at the four corners,
       start-up takes 3 to 4 clocks (``signoff sim signoff/adc.toml
       modulator_startup``), and the 20 samples read -0.360 to +0.362 mV
       (``signoff sim signoff/adc.toml integrator1_offset --corner
       slow_cold --samples 20``, 2026-12-27), as did ``bash .ci/run`` on a
       clean clone of 0f19f06 (2026-12-27). Met.
   * - Probed inner nets are renamed or lost in the flat extraction, and an
       unresolved probe voids a run under a layout fault.
     - serious
     - The reference selects are ports of the reference DAC and nets of
       integrator1 (selp, seln), and g_p, g_n, s_p, s_n, selp and seln are
       labelled on met4 in the top cell. ``modulator_dc`` probes
       xmod.xint1.selp and seln, which resolve on both netlists.
     - The layout fault ``layout_offset_plates_swapped``.
     - ``signoff run signoff/integrator1.toml --only lvs`` on a copy with the
       fault applied failed on unmatched nets g_p, g_n, s_n of the layout
       (2026-12-26), not on a voided run. ``modulator_dc`` resolved
       xmod.xint1.selp and seln on the extraction in every run of the same
       ``make test``.
   * - Model parameters had no producing deck, and ε1 read at the end of φ2
       lies below the solver tolerance.
     - moderate
     - ``scripts/model_parameters.py`` runs a deck for every parameter at
       the row's corner and logs each with its deck: the first integrator's
       gain, drift and settling from one transient at reltol 1e-5, ε1 from a
       time constant fitted between 10% and 1% of the step and clamped at
       zero, the comparator's trip point from ``comparator_offset``, the OTA
       noise from ``.noise`` in both phase networks. Integrator2's terms are
       set ideal, with the reason in the log.
     - ``comparator_offset`` (20 samples at slow_cold); ``model_sndr`` and
       ``model_agreement``; the model test of integrator2's terms.
     - -20.6 to +15.3 mV over the 20 samples at slow_cold against +-50 mV
       (``make test`` on a clean clone of 6847971, 2026-12-26). Met.
       ``signoff sim signoff/adc.toml model_sndr --corner slow_hot`` read
       80.3 dB, with ε1 = 1.9e-9 from a 11.8 ns time constant (2026-12-26).
       Ten times worse integrator2 terms move the model's SNDR by +0.38 dB
       over 32 seeds (``tests/test_model.py``).
   * - CI time near 30 minutes once the first integrator is extracted.
     - moderate
     - The extracted run is timed on a clean clone and recorded in the
       README.
     - ``make test`` on a clean clone.
     - ``bash .ci/run`` on a clean clone of 0f19f06 (2026-12-27) took
       71 min 25 s on 8 cores, about 398 CPU-minutes of simulation. After
       the changes of the simulation cost review below, a clean clone of
       98e0a7d took 25 min 46 s and 155.2 CPU-minutes (2026-12-27). Met.

Findings while building the model and the decimator
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - The second integrator's pole left out Cd2, which shares its summing
       node with Cs2 while it integrates.
     - minor
     - λ2 = 1 − (Cs2 + Cd2 + Cp2)/(Ci2·A2) in the model.
     - The model test of integrator2's terms.
     - +0.38 dB for ten times worse terms over 32 seeds, inside 0.5 dB
       (``tests/test_model.py`` in ``make test``). Met.
   * - The second integrator's reference switching reaches Coff1 through
       Cs2 before the unity-gain switch opens, moving X1 by about
       ±0.34 mV a clock with the decision (±1 mV at the input).
     - minor
     - None. Both integrators share y in the loop, so it acts as a small
       reference-level error. The model leaves it out.
     - ``model_agreement`` at typical and at slow_cold.
     - A count difference of 0 at typical and at slow_cold (``bash
       .ci/run`` on a clean clone of 0f19f06, 2026-12-27). Met.
   * - The flow's 1 ns clock uncertainty also applied to hold, and the tree
       builder stopped at its buffer limit (RSZ-0060).
     - minor
     - The uncertainty is set for setup only.
     - ``decimator_flow``.
     - No violations, setup slack 369.8 ns, hold slack 0.26 ns at the worse
       corner (``signoff sim signoff/adc.toml decimator_flow``,
       2026-12-26). Met.

Simulation cost review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - A budget of 200 CPU-minutes that spends all of it on today's rows,
       with three more sets of rows still to come.
     - serious
     - Today's rows are held to 165 CPU-minutes. The modulator benches let
       the step grow to 5 ns between edges, the block benches and the
       model's step deck run at looser tolerances over no more clocks than
       their figures need, and the first integrator is simulated from
       Magic's extraction without its 56 shorted dummies. Merging the
       parallel fingers was tried and dropped (design notes).
     - ``make cpu-table`` on the run folders of a clean-clone
       ``bash .ci/run``, shown in the README.
     - 155.2 CPU-minutes of simulation in ``bash .ci/run`` on a clean
       clone of 98e0a7d (2026-12-27, 8 cores), against about 360 on a
       clean clone of 6941c12. Met then, and missed since the block decks
       carry the second integrator (device voltage review below).
   * - A larger step accepted on the ones count, which moves by one at most
       whatever the step.
     - serious
     - The 5 ns step is accepted only because every figure that
       ``modulator_dc`` and ``modulator_startup`` print stayed within
       tolerances written before the comparison, against runs at a 0.5 ns
       step cap, at every corner and x value.
     - The comparison tables in the design notes (simulation cost of the
       sign-off).
     - Ones within one count, supply current within 0.07 uA, lowest
       input common mode of ota2 within 1.0 mV, no reference overlap,
       start-up clocks equal, VREFP current within 2.5 nA and final common
       modes within 1.7 mV (0.5 ns runs of ``signoff sim`` in scratch
       copies against ``bash .ci/run`` on a clean clone of 98e0a7d,
       2026-12-27). Met.
   * - A merged extraction hands out new mismatch draws, so no offset sample
       pairs with its old one.
     - serious
     - The offset without mismatch is compared within 0.02 mV, and both
       20-sample sets are recorded. The merge itself was dropped, because
       the kit scales the threshold shift of a device by its whole width:
       one half of the input pair, 2000 samples each way, spread 0.935 ±
       0.021 times as much merged as in fingers, and the gain moved by up to
       0.28 dB. Dropping the shorted dummies renumbers the devices, so the
       20 samples are a new set there too, and that set is the offset rows'
       evidence from then on.
     - ``make merged-fingers`` (outside ``make test``); the offset rows.
     - Without mismatch 0.0130 mV before and 0.0159 mV now. The 20
       samples read -0.360 to +0.362 mV before (``signoff sim`` in a clone of
       6941c12) and -0.349 to +0.518 mV now (``bash .ci/run`` on a clean
       clone of 98e0a7d, 2026-12-27), inside the 1 mV row. The stretch row
       is missed by eight samples against two before. Met.
   * - Wall time: the configurations ran one after another, and the locked
       row order did not yet start the longest runs first.
     - serious
     - The locked rows come longest first, and so do the project's own rows
       in ``signoff/adc.toml``. ``make signoff`` runs the configurations
       side by side, each small one on one core and the adc configuration on
       the rest. ``ci-time`` stays in ``signoff/pending`` while a clean-clone
       run exceeds 30 minutes.
     - The clean-clone ``bash .ci/run`` time in the README.
     - ``bash .ci/run`` took 25 min 46 s on a clean clone of 98e0a7d and
       26 min 51 s on one of 73c8e05, with 8 cores (2026-12-27). Met then,
       and missed since (48 min 2 s, device voltage review below).

Device voltage, drive and loop timing review
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - No row judged the voltage across a device. The boosted switch's gate
       stood 2.0 V over its terminal in the switch bench at fast_cold, the
       sampling plate cs_n reached 2.40 V in the first clock of
       ``modulator_dc``, and the unity-gain switch's gate rose 2.07 V over
       its boost capacitor's bottom plate.
     - serious
     - Two rows judge the largest voltage between drain, gate and source of
       every MOS, and across every MIM capacitor, less vdd, at most 0.05 V,
       over every clock of ``modulator_dc`` and the whole start-up. The
       bulk pairs are printed apart. The design is not yet changed for them.
     - ``device_voltage`` and ``device_voltage_startup``, from the post
       script of both modulator benches.
     - ``modulator_dc`` reads 0.439 to 0.499 V over vdd over its 12 runs and
       ``modulator_startup`` 0.223 to 0.337 V (``bash .ci/run`` on a clean
       clone of c4dfb5e, 2026-12-27). The design notes record three attempts.
       Missed, listed in ``signoff/pending``.
   * - A device-voltage limit at the kit's 1.95 V, which the 1.98 V supply
       itself exceeds (third round, finding 19).
     - serious
     - The rows judge the plan's own rule, vdd plus 0.05 V. The datasheet's
       operating conditions state that 1.98 V runs every 1.8 V device 30 mV
       past the range of the kit's models, citing the kit's page.
     - The datasheet and the two device-voltage rows.
     - Stated in the datasheet. The rows are missed (above).
   * - The CMFB refresh plates start at the vdd rail and hand their charge
       to the references, and the VREFP row covered only vdd below 0.4 V.
     - serious
     - Rows on the mean current back into VREFP and into VREFN over the
       whole start-up, at most 5 uA, which moves a pin by 5 mV through the
       bench's 1 kohm.
     - ``vrefp_back_current`` and ``vrefn_back_current``, every corner.
     - At most 0.18 uA into VREFP and 2.59 uA into VREFN (``bash .ci/run`` on a
       clean clone of c4dfb5e, 2026-12-27). Met.
   * - The crossings left out fast transistors hot at the high supply, the
       worst leakage of the boosted and floating nodes.
     - minor
     - ff, 1.98 V, 110 C is a fifth crossing.
     - ``make crossings`` (outside ``make test``), ``doc/crossings.rst``.
     - Every row met there, sampling linearity 89.3 dB the lowest of any
       corner (``make crossings JOBS=1`` in a scratch clone, 2026-12-27).
       Met.
   * - y, yb and ready reached the first integrator in its block and step
       decks from ideal sources with 0.2 ns edges.
     - serious
     - A copy of the comparator's output stage, with its device sizes,
       drives them from the latch nets, and ready keeps the late timing of
       the settling case.
     - ``integrator1_settling``, ``integrator1_gain``,
       ``integrator1_offset`` and the model's step deck.
     - Settling 93.5 to 114.7 ns, gain at least 67.67 dB, offset 0.039 mV
       without mismatch and -0.211 to +0.363 mV over the 20 samples, SNDR 81.24
       dB on the model (``bash .ci/run`` on a clean clone of c4dfb5e,
       2026-12-27). Met.
   * - The offset and gain benches left X1 unloaded, and the settling
       bench's integrator2 load ran to the rail.
     - serious
     - Every block deck loads X1 with integrator2 on an alternating
       decision.
     - The same four decks.
     - Covered by the previous row's figures. Met.
   * - ``transmission_gate_resistance`` measured a 2/4 um gate that the
       design did not contain. The CMFB gates were 1/2 um and read
       11.45 kohm.
     - serious
     - The bench holds copies of the gates at their circuit sizes, which a
       test compares with the circuits. The CMFB refresh gates and the Cd2
       plate short are now 2/4 um, and a row judges the short.
     - ``transmission_gate_resistance`` and ``cd2_short_resistance``,
       every corner; ``tests/test_switch_bench_sizes.py``.
     - Both gates 8834 ohm at most, at slow_cold (``bash .ci/run`` on a clean
       clone of c4dfb5e, 2026-12-27). Met.
   * - ``bootstrap_resistance`` and ``sampling_linearity`` ran at slow_cold
       alone, while other corners were worse.
     - serious
     - Both run at every corner. The bench runs at reltol 1e-6 with a
       0.2 ns step cap, because the committed deck's linearity was mostly
       integration error.
     - ``switch_resistance`` at every corner.
     - The bootstrapped switch 401.7 ohm at most (slow_hot), the sampling
       linearity at least 97.1 dB (fast_cold) (``bash .ci/run`` on a clean
       clone of c4dfb5e, 2026-12-27). Met.
   * - ``clock_phases`` computed gap21 and lead2 with no row, and the
       non-overlap was not shown at the switch gates.
     - serious
     - Rows on gap21 and lead2 with the bounds of gap12 and lead1, and a
       row on the smallest gap at the switch gates in ``modulator_dc``,
       after the boost drivers.
     - ``clock_gap_return``, ``clock_early_lead_phase2``, ``gate_gap``.
     - gap21 at least 2.22 ns, lead2 at least 1.35 ns and the gap at the switch
       gates at least 1.48 ns (``bash .ci/run`` on a clean clone of c4dfb5e,
       2026-12-27). Met.
   * - The blocks that stay schematic carried 0 to 60 fF of wire load,
       against 140 to 253 fF extracted on the same nets of the first
       integrator.
     - serious
     - Estimates scaled from the first integrator's extraction on every net
       of integrator2, the comparator, the clock generator, the bias and
       the nets between blocks. The inner nets of the DAC, boost drivers
       and CMFB inside integrator2 have none, because those cells are also
       drawn inside integrator1, whose LVS reads the same files.
     - Every row these blocks feed.
     - Comparator decision 6.34 ns at slow_cold, clock gaps 2.14 to 4.45 ns,
       phase margins within 1.7 degrees of before and supply current 304.7 uA
       at typical (``bash .ci/run`` on a clean clone of c4dfb5e, 2026-12-27).
       Met.
   * - The second integrator's reference switches opened on ph1e before
       ``XMN_ci`` opened on ph1, the reverse of bottom-plate order.
     - serious
     - ``XMN_ci`` of the second integrator opens on ph1e, two inverters
       ahead of the Cd2 switches.
     - Every ``modulator_dc`` row.
     - Ones counts within one of the run before the change. Met.
   * - X2 collapsed when the second integrator's unity-gain switches closed
       on ph2e, 1.2 to 2.4 ns after the strobe.
     - serious
     - Their resets and unity-gain switches close on ph2e AND ph2, 5.3 ns
       after the strobe at slow_cold, and still open on the fall of ph2e.
     - ``decision_errors`` (decisions against the sign of X2 where it is
       more than 1 mV) and ``gate_gap``.
     - No decision against X2 in the 12 runs, and a gap of at least 1.48 ns at
       the switch gates (``bash .ci/run`` on a clean clone of c4dfb5e,
       2026-12-27). Met.
   * - The phase-margin rows ran on schematic OTAs with estimated loads,
       while the extraction put 757 fF on outp against 150 fF.
     - serious
     - The loops are read from the extracted step responses: the settling
       step's overshoot (at most 9%, 60 degrees) and its excursions beyond
       the 0.1% band (at most 2), the common mode's swing after each phase
       change in the offset bench (at most 23%, 45 degrees), and the
       common mode's settling at start-up (at most 16 clocks within 5 mV).
     - ``settling_overshoot``, ``settling_ringing``, ``ota1_cm_ring``,
       ``common_mode_settling``.
     - Overshoot at most 1.0e-5% with no excursion, and the common mode settled
       within 5 to 6 clocks: met. The common mode's swing reads 31.4% at
       slow_cold, missed and listed in ``signoff/pending`` (``bash .ci/run`` on
       a clean clone of c4dfb5e, 2026-12-27).
   * - What these rows add to one whole ``bash .ci/run`` was held to
       20 CPU-minutes.
     - serious
     - The device and timing figures come from the existing modulator runs.
       The second integrator in the four block decks costs most, about
       1.7 times a run of the offset and gain decks.
     - ``make cpu-table``, in the README.
     - 292.5 CPU-minutes and 48 min 2 s (``bash .ci/run`` on a clean clone of
       c4dfb5e, 2026-12-27), on a machine that ran the earlier decks about two
       times slower than in their own run. Side by side, the offset deck takes
       2.04 times as long as before and the gain deck 2.33 times. Missed,
       listed in ``signoff/pending``.

Cases that held
---------------

The reviewers also worked these cases through the plan and found no fault:
the loop algebra (NTF (1 - z^-1)^2, STF z^-1), X1 valid at ph2e and X2 at
the fall of ph1, the NMOS input pair headroom at slow_cold (VGS plus tail
about 0.85 V), the 1 kohm source impedances, a clock duty cycle within about
6%, overload recovery of the clipped loop in 6 to 9 clocks, the agreement
count at x = 0.6 (152 to 155 for any small start), the kT/C terms, the sinc3
droop of 0.673 dB, the 16-bit CIC width, the current budget and the
capacitor area.

Crossings
=========

The corners of the sign-off pair slow transistors with high passives and fast
transistors with low ones, at the matching end of the supply. The crossings
below take each block's shortest bench to the combinations that those corners
leave out, with the sign-off's rows and limits for those benches. Fast transistors
at the high supply and 110 C are where the boosted and floating nodes leak most.
The first OTA's open-loop gain, which the sign-off reads from ``integrator1_gain``,
is held to the same 60 dB on ``ota_open_loop`` here.
You run them outside CI with ``make crossings``, which rewrites this page.

This page was written by ``scripts/crossings_report.py`` from ``build/signoff/crossings/report.json``,
made by ``signoff run crossings/crossings.toml --only spec`` (signoff 1.6c) on 2026-12-28.
Its spec check reads PASS, with 17 of 17 items passed in 416 s, and the run's verdict was PARTIAL (a run limited by ``--only`` is never a sign-off).

Corners
-------

+-------------------------+-----+------------+-----------------+-----------+------------+
| Corner                  | MOS | Supply (V) | Temperature (C) | Resistors | Capacitors |
+=========================+=====+============+=================+===========+============+
| slow_cold_high_supply   | ss  | 1.98       | 0               | high      | high       |
+-------------------------+-----+------------+-----------------+-----------+------------+
| fast_hot_low_supply     | ff  | 1.62       | 110             | low       | low        |
+-------------------------+-----+------------+-----------------+-----------+------------+
| slow_cold_low_passives  | ss  | 1.62       | 0               | low       | low        |
+-------------------------+-----+------------+-----------------+-----------+------------+
| fast_cold_high_passives | ff  | 1.98       | 0               | high      | high       |
+-------------------------+-----+------------+-----------------+-----------+------------+
| fast_hot_high_supply    | ff  | 1.98       | 110             | low       | low        |
+-------------------------+-----+------------+-----------------+-----------+------------+

Benches
-------

+----------------------+-------------------------------------------------------------------------------------------------------+
| Bench                | Blocks it stands for                                                                                  |
+======================+=======================================================================================================+
| ota_open_loop        | bias, ota1, ota2, sc_cmfb (DC operating point and open-loop gain)                                     |
+----------------------+-------------------------------------------------------------------------------------------------------+
| ota_stability        | ota1, ota2 and their sc_cmfb loops, in both phase networks                                            |
+----------------------+-------------------------------------------------------------------------------------------------------+
| comparator_resolve   | comparator                                                                                            |
+----------------------+-------------------------------------------------------------------------------------------------------+
| switch_resistance    | bootstrap_switch, boosted_switch, the CMFB output gate and the Cd2 plate short at their circuit sizes |
+----------------------+-------------------------------------------------------------------------------------------------------+
| clock_phases         | clock_generator                                                                                       |
+----------------------+-------------------------------------------------------------------------------------------------------+
| integrator1_settling | integrator1, loaded by integrator2                                                                    |
+----------------------+-------------------------------------------------------------------------------------------------------+
| modulator_startup    | integrator2 and reference_dac, which only the whole modulator exercises                               |
+----------------------+-------------------------------------------------------------------------------------------------------+

The sign-off's other benches are not run at the crossings: ``modulator_dc``, ``integrator1_gain``, ``integrator1_offset``, ``model_sndr``, ``model_agreement``, ``comparator_offset``, ``ota_headroom``, ``decimator``, ``decimator_flow``.
No row draws mismatch samples.

Results
-------

A value marked with an asterisk misses its limit. A dash means the bench gave no value there.

+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| Row                          | Limit                    | slow_cold_high_supply | fast_hot_low_supply | slow_cold_low_passives | fast_cold_high_passives | fast_hot_high_supply | Netlist   | Status |
+==============================+==========================+=======================+=====================+========================+=========================+======================+===========+========+
| ota1_open_loop_gain          | at least 60 dB           | 70.589                | 66.658              | 69.589                 | 71.325                  | 70.478               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| ota1_phase_margin            | at least 60 deg          | 90.702                | 93.579              | 99.712                 | 89.346                  | 88.96                | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| ota1_cmfb_phase_margin       | at least 45 deg          | 88.032                | 93.247              | 92.778                 | 88.655                  | 93.139               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| ota2_phase_margin            | at least 60 deg          | 85.917                | 86.483              | 87.785                 | 85.661                  | 84.994               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| ota2_cmfb_phase_margin       | at least 45 deg          | 99.226                | 101.35              | 96.322                 | 102.13                  | 106.06               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| comparator_resolve           | at most 10 ns            | 4.167                 | 3.8906              | 6.3435                 | 2.9625                  | 3.0339               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| bootstrap_resistance         | at most 1000 ohm         | 226.26                | 321.67              | 333.4                  | 178.39                  | 248.02               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| transmission_gate_resistance | at most 10000 ohm        | 3882.5                | 2773.4              | 8834.4                 | 1825.3                  | 1276.3               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| cd2_short_resistance         | at most 10000 ohm        | 4067.5                | 2773.4              | 8834.4                 | 1928                    | 1345.7               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| sampling_linearity           | at least 80 dB           | 109.28                | 97.102              | 103.5                  | 99.552                  | 89.301               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| clock_gap                    | at least 1, at most 8 ns | 2.6431                | 3.3769              | 4.2993                 | 2.1399                  | 2.3968               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| clock_early_lead             | at least 0.5 ns          | 1.6014                | 2.1299              | 2.5456                 | 1.2918                  | 1.538                | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| clock_gap_return             | at least 1, at most 8 ns | 2.7441                | 3.477               | 4.447                  | 2.2202                  | 2.4771               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| clock_early_lead_phase2      | at least 0.5 ns          | 1.673                 | 2.2129              | 2.6365                 | 1.3521                  | 1.6078               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| settling                     | at most 200 ns           | 111.66                | 101.02              | 91.253                 | 108                     | 103.88               | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| startup                      | at most 32 clocks        | 3                     | 3                   | 4                      | 4                       | 3                    | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+
| reference_first_current      | at most 1 uA             | 0.072685              | 0.24493             | 0.059444               | 0.071165                | 0.24493              | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+----------------------+-----------+--------+

Failures
--------

Every row was met at every crossing.

Notes from the run
------------------

- bias, ota1, sc_cmfb, ota2: simulated from the SPICE netlist, with no layout extracted
- comparator: simulated from the SPICE netlist, with no layout extracted
- bootstrap_switch, boosted_switch: simulated from the SPICE netlist, with no layout extracted
- clock_generator: simulated from the SPICE netlist, with no layout extracted
- bias, clock_generator, integrator2: simulated from the SPICE netlist, with no layout extracted
- bias, clock_generator, integrator2, comparator: simulated from the SPICE netlist, with no layout extracted

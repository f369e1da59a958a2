Crossings
=========

The corners of the sign-off pair slow transistors with high passives and fast
transistors with low ones, at the matching end of the supply. The crossings
below take each block's shortest bench to the combinations that those corners
leave out, with the sign-off's rows and limits for those benches. The first OTA's
open-loop gain, which the sign-off reads from ``integrator1_gain``, is held to the
same 60 dB on ``ota_open_loop`` here.
You run them outside CI with ``make crossings``, which rewrites this page.

This page was written by ``scripts/crossings_report.py`` from ``build/signoff/crossings/report.json``,
made by ``signoff run crossings/crossings.toml --only spec`` (signoff 1.6c) on 2026-12-27.
Its spec check reads PASS, with 14 of 14 items passed in 621 s, and the run's verdict was PARTIAL (a run limited by ``--only`` is never a sign-off).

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

Benches
-------

+----------------------+----------------------------------------------------------------------------+
| Bench                | Blocks it stands for                                                       |
+======================+============================================================================+
| ota_open_loop        | bias, ota1, ota2, sc_cmfb (DC operating point and open-loop gain)          |
+----------------------+----------------------------------------------------------------------------+
| ota_stability        | ota1, ota2 and their sc_cmfb loops, in both phase networks                 |
+----------------------+----------------------------------------------------------------------------+
| comparator_resolve   | comparator                                                                 |
+----------------------+----------------------------------------------------------------------------+
| switch_resistance    | bootstrap_switch, boosted_switch, reference and transmission-gate switches |
+----------------------+----------------------------------------------------------------------------+
| clock_phases         | clock_generator                                                            |
+----------------------+----------------------------------------------------------------------------+
| integrator1_settling | integrator1, loaded by integrator2                                         |
+----------------------+----------------------------------------------------------------------------+
| modulator_startup    | integrator2 and reference_dac, which only the whole modulator exercises    |
+----------------------+----------------------------------------------------------------------------+

The sign-off's other benches are not run at the crossings: ``modulator_dc``, ``integrator1_gain``, ``integrator1_offset``, ``model_sndr``, ``model_agreement``, ``comparator_offset``, ``ota_headroom``, ``decimator``, ``decimator_flow``.
No row draws mismatch samples.

Results
-------

A value marked with an asterisk misses its limit. A dash means the bench gave no value there.

+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| Row                          | Limit                    | slow_cold_high_supply | fast_hot_low_supply | slow_cold_low_passives | fast_cold_high_passives | Netlist   | Status |
+==============================+==========================+=======================+=====================+========================+=========================+===========+========+
| ota1_open_loop_gain          | at least 60 dB           | 70.589                | 66.658              | 69.589                 | 71.325                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| ota1_phase_margin            | at least 60 deg          | 90.707                | 93.592              | 99.744                 | 89.348                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| ota1_cmfb_phase_margin       | at least 45 deg          | 89.09                 | 94.377              | 91.497                 | 89.254                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| ota2_phase_margin            | at least 60 deg          | 85.909                | 86.477              | 87.181                 | 85.653                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| ota2_cmfb_phase_margin       | at least 45 deg          | 99.698                | 101.75              | 94.887                 | 102.05                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| comparator_resolve           | at most 10 ns            | 1.6018                | 1.5328              | 2.4121                 | 1.1406                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| bootstrap_resistance         | at most 1000 ohm         | 225.56                | 319.97              | 334.87                 | 178.76                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| transmission_gate_resistance | at most 10000 ohm        | 3882.5                | 2773.4              | 8834.4                 | 1825.3                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| sampling_linearity           | at least 80 dB           | 87.486                | 94.983              | 91.862                 | 88.352                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| clock_gap                    | at least 1, at most 8 ns | 1.5093                | 1.9545              | 2.4045                 | 1.2357                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| clock_early_lead             | at least 0.5 ns          | 1.0138                | 1.361               | 1.5642                 | 0.8297                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| settling                     | at most 200 ns           | 111.35                | 100.04              | 89.815                 | 108.42                  | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| startup                      | at most 32 clocks        | 3                     | 3                   | 3                      | 4                       | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+
| reference_first_current      | at most 1 uA             | 0.089762              | 0.23439             | 0.073471               | 0.089115                | schematic | pass   |
+------------------------------+--------------------------+-----------------------+---------------------+------------------------+-------------------------+-----------+--------+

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

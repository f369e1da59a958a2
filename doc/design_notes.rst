Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from the schematic at the corner named, each from the
``signoff sim`` bench given.

Bias start-up
-------------

The first bias had a zero-current state: vbnc and vbp each waited on the
other, and with the bench's ideal current source the ibias pin rose to 32 V.
A diode-connected nfet now sits on ibias, so the 10 uA always has a path and
sets every mirror.

Mirror matching
---------------

Mirrors drawn as single wide devices were up to 8% off the reference unit,
which moved the OTA output common mode by about 20 mV. Every mirrored device
is now built from fingers of the reference unit width, and cmfb sits within
2 mV of vbn at every corner (``ota_open_loop``).

CMFB phase
----------

Sharing the refresh capacitors while an OTA integrates kicks its outputs in
the middle of the settling. The refresh capacitors are now charged in each
OTA's integrating phase and shared in its sampling phase, when its outputs
sit at the common mode.

Warm-up of the common-mode loop
-------------------------------

The cmfb node has no DC path, so the operating point leaves it near 0 V and
the OTA outputs at the rail. The switched-capacitor loop then needs 6 to 8
clocks to bring the common mode to 0.9 V. The integrator benches run 16 clocks
before they measure.

Reference DAC opened by the bench
---------------------------------

The first offset bench let ready fall 2 ns before ph2 did, so the reference
switches opened while Ci1 was still on the summing node and their charge went
into the state. It read -7.6 mV at typical. In the modulator ready falls only
when the comparator precharges, after ph1 has risen. The integrator benches
now do the same.

Turn-off disturbance of the bootstrapped switch
-----------------------------------------------

The bootstrapped switch grounds its boot capacitor while its gate is still
high, so at turn-off it pulls both of its terminals toward ground for about
1 ns. With the far plate open, ``switch_resistance`` reads 0.47 V on b and
0.31 V on a at 0.6 V, and 0.80 V and 0.53 V at 1.2 V, at slow_cold. The
first integrator used the same switch for unity gain, so the OTA output and
Coff were pulled while the switch was still closed. That showed as a
y-dependent error of 3.9 mV referred to the input at typical
(``integrator1_offset`` with x = y = +1, and with x = y = -1 in a scratch
run).

Opening the unity-gain switches on the early phase together with the
summing-node reset cut the y-dependent error to 0.19 mV, since both plates of
Coff then float before the input switch opens. Reordering the turn-off inside
the bootstrapped switch was tried in scratch runs: discharging the gate
first and grounding the bottom plate late brought the kick on a down to
about 95 mV at typical, but the on-resistance rose to 675 ohm at slow_hot,
the overdrive fell to 1.17 V and the boosted nodes reached 2.33 V across one
device. That attempt was dropped.

The unity-gain switches are now a ``boosted_switch``. Both of its terminals
sit at the common mode, so its boost is referred to VREFN instead of to the
switched node, and the bottom plate is fed through a pair of nfets that open
on the first edge of the enable. No charge is drawn from a or b. The offset
at typical fell to 0.01 mV, and four mismatch samples at slow_cold read -0.03
to 0.10 mV (``signoff sim`` with ``--samples 4``). The input sampling switch
stays bootstrapped. Its turn-off kick reaches only the input pin and the
bottom plate of Cs1, after the summing node and Coff have opened.

References before the supply
----------------------------

With the gates of the VREFP switches driven from vdd logic, those pfets
conduct when vdd is 0 V and VREFP is present, and VREFP reaches the
transmission gates on the OTA outputs, whose wells sit on vdd.
``modulator_startup`` read 192 uA from VREFP before the supply came up. The
gates of every pfet on VREFP (reference DAC and CMFB refresh) are now driven
by inverters that sit on VREFP, so the gates rest at VREFP without vdd. The
same bench now reads 7 nA.

Settling read after the early phase
-----------------------------------

The first settling bench took the final value 1 ns before ph2 fell, which is
after ph2e has opened Cs2's top plate. The kick from that switch was counted
as unsettled output and the bench read 239 ns. The final value is now taken
3 ns before ph2e falls, and the same run reads 85 ns at typical.

Gain bench steps
----------------

The first gain bench reached its lowest state with a different input and
decision than the later steps, and the switch charge that depends on them
showed as a 0.45 mV step at the OTA input. That step read as 46 dB. Every
measured step now has the same input and decision, and the bench reads
66.6 dB at typical.

Common mode of the second summing node
--------------------------------------

Cs2's input plates were first shorted together in ph1 and Cd2's in ph2, so
that no common-mode charge moved through them. That left the common mode of
the summing node with almost nothing to hold it: the shorted plates float, the
reset in ph2 reaches only the 20 fF of wiring, and Ci2's common-mode charge,
set at power-up, relaxed by about 1% a clock. In a slow_cold modulator run at
x = -0.6 the settled input common mode of ota2 read 0.635 V at clock 32, with
0.8 V the row's floor (``signoff run``, first whole run of this
configuration; the run at x = 0 read 0.673 V). A scratch run of the same deck
showed it still rising at clock 76, at 0.81 V.

Cs2 now stays on X1 in both phases. In ph1 the first OTA is in unity gain, so
X1 sits at its common mode with only that OTA's offset across it, and Cs2
hands over the same charge as shorted plates would; but its plates keep X1's
common mode, which holds the summing node at VREFN in every phase. The
transmission gates that tracked X1 and shorted Cs2's plates are gone. Cd2's
plates are still shorted in ph2; with the summing node held, they return to
0.9 V each clock. The first OTA now carries Cs2 in its unity-gain phase too,
and ``ota_stability`` loads its sampling network with it.

Simulation time of the modulator
--------------------------------

The first whole ``signoff run`` of this configuration took 36 minutes on 8
cores: each 224-clock ``modulator_dc`` run at slow_cold took about 13.5
minutes with eight runs in parallel (about 10 minutes with two in parallel,
in scratch runs), at gear integration and the default sparse solver, the
step allowed to grow to 2 ns between edges. A 20 us scratch run of the
typical corner took 84 s at gear with the default solver, 71 s with KLU, 61 s
at trapezoidal steps and 31 s at trapezoidal steps with KLU (times without the
12 s that loading the kit takes). The two modulator benches now use
trapezoidal steps with KLU; the block benches that measure fine charge keep
gear, and the offset bench adds KLU. In the whole ``signoff run`` of
2026-12-26 that followed, each 224-clock ``modulator_dc`` run at slow_cold
took 397 to 424 s with eight runs in parallel, the ones-density errors of
the twelve runs lay within +-0.0031, and the whole run took 24 minutes on 8
cores.

Comparator offset
-----------------

``comparator_offset`` finds the comparator's trip point with the drive and
loads of ``comparator_resolve`` (2 kohm and 300 fF on each input, 20 fF on y,
yb and ready), strobed by ph1b from the clock generator as in the modulator.
Each trial is a transient with two strobes. The first decides a preset input
of -0.3 or +0.3 V, so that the latch holds a known last decision, and the
second decides the trial input. After the low preset, 14 halvings of +-0.3 V
bracket the trip point to 37 uV. After the high preset, 8 halvings of +-5 mV
around that point do the same. Both brackets are checked at their ends, and
each trip point is checked 1 mV either side. The figure (offset_mv) is the
mean of the two trip points, signed as the differential input at which y
turns high, and hysteresis_mv is their difference. The model's voc is minus
offset_mv.

At ngspice's default tolerances the bench read 25.25 mV at slow_cold with no
mismatch. A sweep of the same deck at fixed inputs gave y high at -20 mV and
y low at +25 mV, because the solver's error during regeneration outweighed
the input. The 20 mismatch samples of that
version read -33.1 to +35.7 mV and are not used. With reltol=1e-4 and
vntol=1e-7 the decisions are monotonic over +-25 mV, and reltol=1e-5 gave the
same figures for the first three samples.

The figures below are from ``signoff sim signoff/adc.toml comparator_offset``
on 2026-12-26, on the schematic.

============================  ==================  ====
Run                           offset_mv           hysteresis_mv
============================  ==================  ====
slow_cold, ``--samples 20``   -20.63 to +15.26    -0.098 to +0.020
typical, ``--samples 0``      +0.009              +0.020
slow_cold, ``--samples 0``    -0.009              -0.020
============================  ==================  ====

The worst sample is sample 16 at -20.63 mV, against the row's +-50 mV. The 20
samples have a mean of +1.6 mV and a standard deviation of 9.5 mV. The whole
slow_cold run took 9 CPU-minutes (``-j 3``).

Solver step of the modulator benches
------------------------------------

The modulator benches first let the step grow to 2 ns between clock edges.
To check that, ``signoff sim signoff/adc.toml modulator_dc --corner slow_cold
--at x=0.6`` was run on 2026-12-26 as committed and from scratch copies whose
``.tran`` allowed at most 1 ns and 0.5 ns, and the 192 counted decisions of
the ``bitstream.dat`` files were compared one by one with the reader of
``scripts/ones_density.py``. The 2 ns and 1 ns runs ran at the same time, the
0.5 ns run partly beside them, on a machine shared with other simulations.

+--------------+-------------+--------------------+-----------+
| Largest step | Ones of 192 | Ones-density error | Run time  |
+==============+=============+====================+===========+
| 2 ns         | 154         | +0.0021            | 387 s     |
+--------------+-------------+--------------------+-----------+
| 1 ns         | 154         | +0.0021            | 564 s     |
+--------------+-------------+--------------------+-----------+
| 0.5 ns       | 153         | -0.0031            | 1027 s    |
+--------------+-------------+--------------------+-----------+

The decisions are not identical. Between 2 ns and 1 ns, 50 of the 192 differ
and the first is decision 40 (the ninth counted). Between 1 ns and 0.5 ns, 71
differ from decision 33 on. The supply current (286.46 uA) and the reference
overlap (0 ns) agree in all three runs, and the lowest input common mode of
ota2 reads 0.8896, 0.8895 and 0.8891 V. The bit pattern of a DC input follows
differences in the states far below the row's resolution, so it does not
settle with the step, while the ones count moves by one at most.

Both modulator benches then held the step to 1 ns, as the design plan
allows, and each ``modulator_dc`` run took about 1.5 times as long. They now
let it grow to 5 ns, judged against 0.5 ns runs on every figure (see the
simulation cost of the sign-off below).

Boost leakage at fast and hot
-----------------------------

At the crossing of fast transistors with 1.62 V and 110 C, ``switch_resistance``
read 1777 ohm for the bootstrapped switch against the row's 1000 ohm. That
bench holds the switch on for 8.5 us while it ramps the input, and the boost
drained away meanwhile. A scratch bench that held the switch on at 1.25 V read
an overdrive of 1.34 V after 0.2 us and 0.57 V after 8.5 us. The charging pfet
(``XMcharge``) leaks from the boosted top plate to vdd with its gate and source
both at the boost, and at ff, 110 C that subthreshold current is enough to
discharge the boot capacitor by about 60 mV each microsecond. In operation
the switch is on for 236 ns, which cost about 50 mV of overdrive at this
corner.

``XMcharge`` is now 0.3 um long in both ``bootstrap_switch`` and
``boosted_switch``. The held overdrive then stays at 1.39 V over the whole
8.5 us, and the row reads 320 ohm at the same crossing. The figures below are
from ``signoff sim ... switch_resistance`` on 2026-12-26 (``signoff/adc.toml``
for slow_cold, ``crossings/crossings.toml`` for the crossing), before and
after the change.

+--------------------------------------+----------------+---------------+
| Figure                               | 0.15 um        | 0.3 um        |
+======================================+================+===============+
| bootstrap on-resistance, ff 1.62 V   | 1777 ohm       | 320 ohm       |
| 110 C                                |                |               |
+--------------------------------------+----------------+---------------+
| sampling linearity, ff 1.62 V 110 C  | 91.8 dB        | 95.0 dB       |
+--------------------------------------+----------------+---------------+
| bootstrap on-resistance, slow_cold   | 314.3 ohm      | 313.3 ohm     |
+--------------------------------------+----------------+---------------+
| boosted switch on-resistance,        | 1358 ohm       | 1328 ohm      |
| slow_cold                            |                |               |
+--------------------------------------+----------------+---------------+
| sampling linearity, slow_cold        | 96.3 dB        | 95.3 dB       |
+--------------------------------------+----------------+---------------+
| largest terminal voltage, slow_cold  | 1.685 V        | 1.689 V       |
+--------------------------------------+----------------+---------------+

The first integrator's offset at slow_cold without mismatch read -0.00416 mV
before and -0.00423 mV after (``signoff sim signoff/adc.toml
integrator1_offset --corner slow_cold --samples 0``).

With the longer pfet and the 1 ns step, ``modulator_dc`` at x = 0.6 reads a
ones-density error of +0.0021 at slow_cold and at typical, with 294.6 uA at
typical, and ``integrator1_settling`` reads 95.6 ns at slow_hot (``signoff
sim signoff/adc.toml``, 2026-12-26). The three rows of ``switch_resistance``
are met at all four sign-off corners, with 183.7 to 402.8 ohm for the
bootstrapped switch and 85.8 to 110.0 dB of sampling linearity.

OTA headroom at the largest swing
---------------------------------

``ota_headroom`` holds both OTAs at the largest state of the loop, with the
outputs at 0.9 V ± 0.25 V per side in both signs, and reads each device's
Vds less its Vdsat from the kit's model (magnitudes for the pfets). A DC loop
on the inputs sets the outputs, which leaves the inputs at the output common
mode, as the unity-gain phase stores them for the integrating phase. A servo
on cmfb holds the common mode at 0.9 V, and the real bias block sets the bias
lines. The rows ``ota1_headroom`` and ``ota2_headroom`` take the smallest
margin of the tail, the input pair, the PMOS sources and cascodes and the NMOS
cascodes and sinks, and must read at least 50 mV at every corner.

With the first sizes both tails stood 48 mV above Vdsat at slow_cold, and the
PMOS sources 55 mV, close enough for a mismatch draw or the extracted wiring
to push either into triode. The tail node sits one input-pair VGS below the
0.9 V input common mode. That VGS was 0.73 V at slow_cold, because the pair's
threshold rises to 0.71 V with its source 0.17 V above the substrate, and the
tail needed a Vdsat of 0.125 V. The drains of the PMOS sources sit one cascode
VSG above vbpc, which the diode XMP_pc placed only a little lower than those
sources need.

Three changes fixed it:

- Both input pairs are twice as wide at the same length (60 um in twelve
  fingers for ota1, 30 um in six for ota2). They run deeper in weak
  inversion, and their VGS at slow_cold fell by 27 mV, which raised the tail
  node by as much.
- The bias replica XMN_n is twice as wide (8 um in two fingers), and so are
  the tails and sinks of both OTAs, so every mirror ratio and current stays.
  The NMOS current density halves, and the Vdsat of the tails and sinks falls
  from 0.125 V to 0.095 V at slow_cold.
- XMP_pc is 1.25 um long instead of 1 um. That lowers vbpc by 37 mV and
  the folding nodes by 31 mV at slow_cold, which the PMOS sources gain and
  the PMOS cascodes lose. The cascodes keep at least 110 mV (slow_hot).

The wider pairs and the longer XMP_pc alone gave 75 mV at slow_cold. With
those sizes, in ``modulator_dc`` at typical with x = 0.6, the inputs of the
second OTA settled 14 to 21 mV below 0.9 V at the end of its integrating phase
(13 to 19 mV with the final sizes), and a scratch run of ``ota_headroom`` with
the inputs 21 mV lower left the tail only 58 mV at slow_cold. The NMOS density
was halved for that reason. With the final sizes and the inputs 21 mV lower,
the tail keeps 88 mV at slow_cold and both rows read 85.7 mV, still set by the
PMOS sources (scratch runs at each corner). Note that the wider sinks work at
a higher gm/Id (16 at slow_cold), which adds to the OTA's thermal noise, and
the noise estimate has not been rerun.

The table gives ota1's margins in mV, with the first sizes in parentheses,
from ``signoff sim signoff/adc.toml ota_headroom --corner NAME`` at each
corner, 2026-12-26. Every figure of ota2 lies within 0.5 mV of ota1's.

.. list-table::
   :header-rows: 1

   * - Device
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Tail (XMT)
     - 127.3 (66.0)
     - 105.5 (47.8)
     - 129.3 (54.8)
     - 136.4 (79.7)
   * - Input pair (XM1, XM2)
     - 1300 (1348)
     - 1174 (1219)
     - 1040 (1093)
     - 1496 (1543)
   * - PMOS sources (XMPp, XMPn)
     - 98.4 (65.0)
     - 86.1 (55.1)
     - 113.3 (77.2)
     - 95.2 (62.4)
   * - PMOS cascodes (XMPCp, XMPCn)
     - 341.5 (374.4)
     - 185.5 (216.0)
     - 110.4 (146.2)
     - 537.2 (569.5)
   * - NMOS cascodes (XMNCp, XMNCn)
     - 309.5 (309.8)
     - 325.4 (325.8)
     - 227.9 (228.2)
     - 343.3 (343.6)
   * - NMOS sinks (XMNp, XMNn)
     - 135.4 (101.7)
     - 136.1 (104.9)
     - 163.5 (122.0)
     - 119.5 (88.4)
   * - ``ota1_headroom``
     - 98.4 (65.0)
     - 86.1 (47.8)
     - 110.4 (54.8)
     - 95.2 (62.4)

Twenty fixed-seed mismatch samples at slow_cold (``signoff sim
signoff/adc.toml ota_headroom --corner slow_cold --samples 20``, 2026-12-26)
give the worst margins below, in mV. The smallest is a PMOS source of ota1.

.. list-table::
   :header-rows: 1

   * - Device
     - ota1
     - ota2
   * - Tail
     - 94.9
     - 94.8
   * - Input pair
     - 1164
     - 1164
   * - PMOS sources
     - 72.4
     - 74.8
   * - PMOS cascodes
     - 176.8
     - 176.4
   * - NMOS cascodes
     - 304.3
     - 302.7
   * - NMOS sinks
     - 124.5
     - 118.0
   * - Row
     - 72.4
     - 74.8

The other rows that these devices bear on stay met with the final sizes. The
table gives each bench's figure at each corner, from ``signoff sim`` of that
bench on the schematic, 2026-12-26, before the first integrator was drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - ``integrator1_gain.gain_db``
     - 70.97
     - 69.79
     - 67.79
     - 71.35
   * - ``integrator1_settling.settle_ns``
     - 80.1
     - 87.4
     - 90.8
     - 71.8
   * - ``ota_stability.ota1_dm_pm_deg``
     - 92.3
     - 105.3
     - 102.5
     - 88.1
   * - ``ota_stability.ota1_cm_pm_deg``
     - 102.5
     - 118.6
     - 105.7
     - 102.0
   * - ``ota_stability.ota2_dm_pm_deg``
     - 84.9
     - 91.4
     - 90.5
     - 80.9
   * - ``ota_stability.ota2_cm_pm_deg``
     - 106.4
     - 112.4
     - 105.3
     - 108.5
   * - ``ota_open_loop.ota1_idd_ua``
     - 159.9
     - 155.9
     - 159.5
     - 162.0

``modulator_dc`` at typical with x = 0.6 draws 294.6 uA with a ones-density
error of 0.0021. At slow_cold with x = -0.6 the second OTA's lowest input
common mode is 0.889 V and the ones-density error 0.0031.
``modulator_startup`` takes 5 clocks at slow_cold and 6 at fast_cold. Twenty
mismatch samples of ``integrator1_offset`` at slow_cold read -0.041 to
0.031 mV.

Layout of the first integrator
------------------------------

``layout/integrator1.py`` reads the flattened netlist of integrator1 and
draws it from single-finger devices made by the kit's Magic procedures
(``make layout`` runs both steps). Each device, or each common-centroid group,
is a stack of fingers whose gates are tied on the left and whose sources and
drains are tied on the right, every net on its own vertical met2 strap. Rows
of nfets (with the small capacitors) and rows of pfets, each in a tap ring and
the pfets in wells by body net, face a channel of met3 tracks. Nets that leave
a slice run on met4 trunks at the right. The straps of the lower row sit on
even multiples of 0.6 um and those of the upper row on odd ones, so straps
from both sides never meet. The capacitor array sits above the slices, its top
plates on met5 lines over each column and its bottom plates on met2 lines in
the gaps between columns.

The failures met while drawing it follow.

Device cells named by their path
  Magic named each generated device after the path given to ``save``, so the
  script found none of them. The device script now changes to its folder
  first.

Via4 over the capacitor's via3 field
  The first array put the via4 of each top plate over the capm, where the
  kit's cell has its field of via3. KLayout passed it and Magic flagged 40
  overlapping contacts. Each via4 now sits on a met4 tab just beyond the capm.

Mirrored halves placed after each other
  The second half of a mirrored slice started where the first ended before it
  was mirrored, so the block came out 486 um wide. Both halves are now placed
  from the same left edge and the second is mirrored about a grid line right
  of the first (300 um wide).

Offset from unmatched wiring
  The first extraction read 2.76 mV of residual offset without mismatch at
  slow_cold (``signoff sim signoff/adc.toml integrator1_offset --corner
  slow_cold --samples 0``), against 0.3 mV for the layout's share, and 6.80 mV
  after the integrating-capacitor nets were shielded. Scratch runs of the same
  deck with parts of the parasitic capacitance taken out of the extracted
  netlist located it: -0.008 mV with none, 1.57 mV without the capacitance of
  the unity-gain switches' inner nets. The channel tracks of the two mirrored
  halves had been packed from the left as one set, so the two unity-gain
  switches, and the two outputs, saw different wiring. Their boosted gates
  reached 1.949 V and 1.913 V at the end of ph1, and outp had 234 fF to
  ground against 131 fF on outn. The tracks of nets local to one half are now
  packed as mirror images, each floating net (g, s, ci) runs on a full-width
  track between its own shields, and the driven pairs (outputs, inputs,
  sampling plates, reference selects) run on matched full-width tracks. The
  same run now reads 0.0067 mV, and 0.038 mV with the re-sized OTA.

Latch-up distance after the OTA re-size
  The doubled tail and input pair made stacks of 18 fingers, whose middle
  lay more than 15 um from the tap ring (Magic's LU.2, 25 markers). The input
  pair is now three common-centroid stacks, the tail four and the sinks two.

Common mode of the first OTA after extraction
  On the extraction the first OTA's lowest incremental gain read 46.6 dB at
  slow_hot (``signoff sim signoff/adc.toml integrator1_gain --corner
  slow_hot``), against 67.8 dB on the schematic, and the second OTA's lowest
  input common mode in ``modulator_dc`` at slow_cold, x = 0.6, read 0.70 V
  against its 0.8 V floor. The output common mode sat near 0.93 V in ph1 and
  1.07 V in ph2, so the largest state drove a cascode out of saturation, and
  the second integrator's sampling capacitors carried the step. The CMFB's
  capacitors (0.1 pF sensing, 53 fF refresh) were small against about 25 fF
  of wiring on each refresh plate and 0.14 pF on cmfb, next to the doubled
  sink gates. A scratch run of the gain deck with the extracted CMFB
  capacitors enlarged to 14 x 14 um and 10 x 10 um read 65.0 dB, while
  removing the wiring of the integrating-capacitor nets instead changed
  nothing (43.5 dB). The CMFB now uses 0.4 pF sensing and 0.2 pF refresh
  capacitors, and the same bench reads 65.8 dB at slow_hot on the new
  extraction.

Pole of the first integrator on the extraction
  The integrating capacitor's summing-side plate floats in ph1 and its
  wiring (about 190 fF to ground and 104 fF between the two sides on the
  extraction) shares charge with it each clock. A scratch copy of
  ``integrator1_offset`` at slow_cold that stepped X1 to -0.2 V and then held
  the increment at zero read X1 growing from -0.1965 V to -0.2019 V over 20
  clocks on the extraction, against -0.1811 V to -0.1806 V on the schematic.
  That is a pole of about 1.0013 per clock, well inside pi/OSR, and a value
  the real-number model can take over.

Clock beside the CMFB node
  With the larger CMFB capacitors the output common mode still sat 50 to
  66 mV above 0.9 V at the end of ph2 in ``modulator_startup`` at every
  crossing (``make crossings``), so the start-up row read 48 clocks. Scratch
  runs of ``integrator1_offset`` at slow_cold read 0.959 V in ph2 and
  0.897 V in ph1 on the extraction, and 0.908 V in both with the wiring of the
  CMFB nets taken out, while taking out the wiring of g, s or ci changed
  nothing. The cmfb track ran beside the ph1 track (24 fF), so every fall of
  ph1 pulled about 39 fC out of cmfb, which floats in ph2. vbn had the same
  24 fF to ph1. cmfb and the four bias lines now run between shields like the
  floating nets, and their largest coupling to a clock is 1.6 fF.

Wiring against the removed estimates
  The schematic of integrator1 carried estimated wire capacitors, now
  removed. The table compares them with the capacitance of the extracted net
  (``signoff extract signoff/integrator1.toml integrator1`` on the final
  layout). Part of each extracted total lies between the two plates of the
  net's own capacitor units beside the MIM device, which adds to those
  capacitors rather than loading the node. The p and n nets agree within
  2 fF, and the n side is left out.

  =======  ========  =========  ==================  ========  ==========
  Net      Estimate  Extracted  Beside its own MIM  Rest      To vss
  =======  ========  =========  ==================  ========  ==========
  s_p      40 fF     490 fF     181 fF              309 fF    193 fF
  g_p      20 fF     356 fF     90 fF               265 fF    188 fF
  ci_p     20 fF     647 fF     272 fF              376 fF    190 fF
  outp     150 fF    757 fF     272 fF              486 fF    253 fF
  cs_p     60 fF     369 fF     91 fF               278 fF    140 fF
  =======  ========  =========  ==================  ========  ==========

  The block measures 312.9 um x 367.5 um. ``signoff run
  signoff/integrator1.toml --only drc,lvs,pex`` on the final layout
  (2026-12-27) gives
  integrator1.area_um2 = 114977 and integrator1.wiring_fF = 7222, the sum of
  every extracted wiring capacitor, the array's plate-to-plate share
  included.

Offset under mismatch on the extraction
  The 20 fixed-seed samples of ``integrator1_offset`` at slow_cold read
  -1.48 to +0.75 mV on the extraction (sample 18 outside the 1 mV row, whole
  ``make test`` of 2026-12-26), against -0.041 to +0.031 mV on the schematic
  and 0.013 mV on the extraction without mismatch. Scratch runs of sample 18's
  deck located it. With the capacitors' mismatch held at zero it read
  -1.485 mV, with the transistors' held at zero 0.014 mV, and with every
  parasitic capacitor of the extraction taken out 0.041 mV, so the wiring
  turns ordinary transistor mismatch into offset. Taking out the wiring of the
  CMFB's refresh-capacitor plates alone gave -0.055 mV, and taking out only
  their coupling to ph1e (6.7 fF to each bottom plate charged to VREFN) gave
  -0.135 mV. The fall of ph1e, which opens the unity-gain switches, pulled
  about 22 fC out of cmfb through those plates while they were still joined
  to it, so the sinks' current stepped after the offset had been stored and
  the sinks' mismatch appeared as offset. An injected 5 mV input offset of
  the OTA, by contrast, left only 0.051 mV on the extraction and 0.006 mV on
  the schematic.

  Attempt 1 ran the refresh capacitors' bottom plates (bpp, bpn, bnp, bnn
  of sc_cmfb) on their own tracks between shields like cmfb, which left
  0.9 fF as their largest coupling to a clock. ``signoff sim
  signoff/adc.toml integrator1_offset --corner slow_cold --samples 20`` on
  that extraction read -0.368 to +0.625 mV over the 20 samples
  (2026-12-26), inside the 1 mV row, with the nominal sample at 0.029 mV.
  The draws are not the same transistors as before, since that extraction
  listed its devices in another order. In the whole ``bash .ci/run`` on a
  clean clone of 890c857 that followed, however, the first integrator's
  output common mode at the end of ph2 sat 12 to 23 mV higher than before
  (0.923 V at slow_cold, 0.920 V at slow_hot, 0.923 V at typical), outside
  the 20 mV that ``modulator_startup`` counts as running, so the start-up row
  read 48 clocks at three corners. The ph1e kick had been holding the common
  mode down. The layout was taken back to the unshielded plates, and the
  offset row stands in ``signoff/pending`` with one of three attempts made.
  A next attempt has to shield the plates and set the CMFB's level by design,
  for example by balancing the charge that its own switches inject, before
  the offset samples are rerun. Taking out the wiring of the unity-gain
  switches' inner nets had also moved sample 18 from -1.48 to -0.59 mV.

  Attempt 2 found where the rise came from. Scratch copies of attempt 1's
  extracted netlist at slow_cold, each with one group of capacitors taken
  out, read the common mode at the end of ph2 as follows (``ngspice -b`` on
  the ``modulator_startup`` deck that ``signoff sim`` wrote, 2026-12-27):
  0.9227 V as extracted, 0.9097 V without the 43 couplings between the CMFB's
  nets and clock or select nets, 0.9079 V without any capacitor on the CMFB's
  nets, 0.9087 V with no parasitic capacitor at all, and 0.8994 V on the
  schematic. Taking out the couplings of the outputs or of the floating g, s
  and ci nets to clocks changed nothing (0.9296 V). With the bottom plates
  shielded, ph1e ran beside the two refresh top plates charged to VREFN
  (7.4 fF each). In ph1 those plates hang on the outputs through transmission
  gates of about 0.14 Mohm, so the edge of ph1e crossed the 0.2 pF refresh
  capacitor into cmfb as before. The four top plates (tpp, tpn, tnp, tnn of
  sc_cmfb) now run between shields too, like the bottom plates, and the
  largest coupling of any CMFB net to a clock is the 3.0 fF inside the
  switches on ph2, which lands while the plates are driven. The common mode
  is then set by the refresh capacitors as on the schematic: ``signoff sim
  signoff/adc.toml modulator_startup`` read 0.9030 V (slow_cold), 0.9033 V
  (slow_hot), 0.9018 V (typical) and 0.8999 V (fast_cold) at the end of ph2,
  and start-up 3 to 4 clocks. ``signoff sim signoff/adc.toml
  integrator1_offset --corner slow_cold --samples 20`` read -0.360 to
  +0.362 mV over the 20 samples, inside the 1 mV row (two samples outside
  the 0.3 mV stretch), and 0.013 mV without mismatch (2026-12-27). The block
  grew to 312.9 um x 367.5 um.

Model fault
  A planted slip for the model's SNDR row has to move a noise term by about
  6 dB, since the row is set by in-band noise and the loop's second-order
  shaping hides gain and settling errors. Two slips of ota1 tried with
  ``signoff sim signoff/adc.toml model_sndr --corner slow_hot`` in scratch
  copies left the row met: input pair with 5 um channels (79.2 dB) and PMOS
  cascodes biased from vbp (81.5 dB). A tail of one bias unit (W = 8 um)
  stopped the integrator stepping, and the decks refused it. A fault with the
  NMOS cascodes on vbn was planted first. ota1 then cannot hold its output
  common mode (1.53 V in the unity-gain noise network at slow_hot), and the
  parameter decks give no value. The faults check of ``bash .ci/run`` on a
  clean clone of bf3adc2 did not count that as caught, since no item went
  from pass to fail, so the entry was taken out and the model fault stood in
  ``signoff/pending``.

  A reference-switch slip (the VREFP select device's source on VREFN) made
  the step deck refuse: with a wrong reference the zero-increment clocks at
  x = +1, y = +1 no longer hold X1, the state runs out of range and the
  state steps are not a gain measurement, so again no value.

  The fault planted is ``input_switch_unboosted``: the main device of the
  bootstrapped input switch has its gate on the clock instead of the boosted
  node. On a patched copy with ``make layout`` rerun (2026-12-27), ``signoff
  sim signoff/adc.toml model_sndr --corner slow_hot`` read 65.2 dB against
  the 74 dB row. The parameter decks still give values, but not a working
  integrator's: the step deck reads a gain of 3.0 and an offset of 0.18 V,
  since the input side at 1.2 V (x = +1) is sampled only in part and X1 drifts by 20 to
  42 mV a clock at zero increment. The same copy with ``signoff sim
  signoff/adc.toml model_agreement`` read -14 counts at slow_cold (model
  165, transistors 179 of 192; gain 2.4, offset 0.27 V) and -1 count at
  typical (model 162, transistors 163), so that row would catch it at
  slow_cold too. The fault names the sndr row: its rerun is the parameter
  decks and the model at one corner, about 7 minutes, where
  model_agreement reruns two transistor modulators of about 13 minutes
  each.

Simulation cost of the sign-off
-------------------------------

One whole ``bash .ci/run`` is held to 200 CPU-minutes of simulation, and the
rows of the specification that stand today to 165 of them. A clean-clone run
of 6941c12 spent about 360, most of it in the twelve 224-clock
``modulator_dc`` runs on the extracted first integrator at a 1 ns step cap.
Every change made to cut that time is kept only where each figure that the
affected bench prints stays within the tolerances below, which were set
before any comparison was run.

+-------------------------------------------+--------------------------------+
| Figure                                    | Tolerance                      |
+===========================================+================================+
| ones count over the 192 counted clocks    | within 1 count                 |
+-------------------------------------------+--------------------------------+
| supply current                            | within 0.5%                    |
+-------------------------------------------+--------------------------------+
| time both reference selects are on        | exactly 0 ns in both runs      |
+-------------------------------------------+--------------------------------+
| lowest input common mode of ota2          | within 5 mV                    |
+-------------------------------------------+--------------------------------+
| start-up clocks                           | equal                          |
+-------------------------------------------+--------------------------------+
| VREFP current while vdd is below 0.4 V,   | within 0.05 uA                 |
| peak and average                          |                                |
+-------------------------------------------+--------------------------------+
| common modes at the end of start-up       | within 5 mV                    |
+-------------------------------------------+--------------------------------+
| offset without mismatch                   | within 0.02 mV                 |
+-------------------------------------------+--------------------------------+
| ota1 gain, lowest and at the common mode  | within 0.1 dB                  |
+-------------------------------------------+--------------------------------+
| gain bench state span                     | within 5 mV                    |
+-------------------------------------------+--------------------------------+
| settling time                             | within 2 ns                    |
+-------------------------------------------+--------------------------------+
| settling step                             | within 1 mV                    |
+-------------------------------------------+--------------------------------+

A larger step for the modulator benches is judged against a run at a
0.5 ns step cap at every corner and x value, since the ones count alone moves
by one at most whatever the step and cannot reject one.

Extracted netlist
  Merging each group of parallel fingers of Magic's extraction into one
  device (summed W, AD, AS, PD and PS, nf the finger count, the shorted
  dummies dropped) took the first integrator from 274 fingers to 171
  devices. It matched the schematic in ``signoff run signoff/integrator1.toml
  --only lvs,pex`` and cut a 20 us ``modulator_dc`` run at a 5 ns step from
  93.5 s on Magic's netlist to 69.9 s (scratch runs side by side,
  2026-12-27). It was not kept, because it moved the first OTA's gain past
  its tolerance. The kit multiplies each device's threshold shift, that of
  the corner and that of mismatch alike, by
  (0.035·7/w + 0.965)(0.001·56/(w·l) + 0.999), with w the width of the
  instance. A merged device of twelve 5 um fingers is then treated as one
  60 um device and takes about 6% less of the corner's shift. The committed
  gain deck read 69.828, 67.839 and 71.375 dB at slow_cold, slow_hot and
  fast_cold on the merged netlist against 69.554, 67.599 and 71.654 dB on
  Magic's, and the same at typical, where the kit applies no shift. The
  settling times moved by up to 1.4 ns, within their 2 ns (``signoff sim
  signoff/adc.toml integrator1_gain integrator1_settling`` on both netlists
  in scratch copies, 2026-12-27).

  The benches now simulate Magic's extraction with only its 56 shorted
  dummies dropped: 26 transistors whose four terminals sit on one net and 30
  capacitor units with both plates on vss (``scripts/prune_extraction.py``).
  Those devices carry no current and no charge, so the figures without
  mismatch stay those of Magic's netlist to within the solver's own noise.
  The committed settling deck read 106.9 ns on both at slow_cold, with a
  step of 0.55558 against 0.55579 V, and the 20 us run took 83.6 s against
  93.5 s. Note that the kit hands out mismatch draws to devices in
  netlist order, so the 20 offset samples on this netlist are a new set of
  draws and no sample pairs with the sample of the same number before.

Mismatch of merged fingers
  The kit's width factors also scale the mismatch, so a merged device does
  not keep the spread of its fingers exactly. ``make merged-fingers``
  (``benches/merged_fingers.sp``, outside ``make test``) holds one half of
  the first OTA's input pair both ways: twelve nfets of W = 5 um and
  L = 0.5 um with the junctions of Magic's extraction, and one device of
  W = 60 um, nf = 12 with their sums. Both sit at the half-pair's terminals
  at slow_cold (source 0.20 V, drain 1.435 V, body at ground), and the deck
  prints the gate-source voltage of each at 40 uA. The factors predict a
  spread ratio of 0.936 and 6.4% less of the corner's shift for the merged
  device.

  ===========================  ========  ========  ======================
  Run, gate-source voltage     Fingers   Merged    Merged against fingers
  ===========================  ========  ========  ======================
  Nominal, typical             664.509   664.510   +0.001 mV
  Nominal, slow_cold           701.395   700.291   -1.104 mV
  Mean of 200 samples          701.325   700.374   -0.951 ± 0.069 mV
  Sigma of 200 samples         0.726     0.646     ratio 0.890 ± 0.063
  Mean of 2000 samples         701.347   700.304   -1.043 ± 0.022 mV
  Sigma of 2000 samples        0.708     0.662     ratio 0.935 ± 0.021
  ===========================  ========  ========  ======================

  The figures are in mV, from ``make merged-fingers JOBS=2`` at seeds 1 to
  200 and from the same ``signoff sim mismatch/merged_fingers.toml
  merged_fingers --corner slow_cold`` with ``--samples 2000`` (scratch copy,
  2026-12-27), each uncertainty one standard error. With 200 samples the
  ratio cannot tell 0.936 from 1. The 2000-sample ratio agrees with the
  factors and lies 3.1 standard errors below 1.

Block benches of the first integrator
  ``integrator1_offset`` runs 21 times in a whole sign-off,
  ``integrator1_gain`` 4 times and ``integrator1_settling`` 8 times. The
  offset deck now reads its drift from clock 16 to clock 24 instead of 16 to
  32, at reltol 1e-4 instead of 1e-5. The gain deck runs at reltol 3e-4
  (from 1e-6) with a 20 ns step cap (from 5 ns), since every state is read
  after 2 us of hold, where no node moves. The settling deck runs at
  ngspice's default reltol of 1e-3 with a 2 ns step cap (from 1e-4 and
  0.5 ns). The gain and settling decks were compared on the merged netlist
  of the attempt above (``signoff sim signoff/adc.toml BENCH --corner ...``,
  committed and new decks in scratch copies, 2026-12-27, with the machine
  loaded by other simulations).

  +------------------------+-----------+-----------+-----------+-----------+----------+
  | Figure                 | Corner    | Committed | New       | Committed | New run  |
  |                        |           |           |           | run       |          |
  +========================+===========+===========+===========+===========+==========+
  | gain_db, gain_cm_db    | typical   | 71.015,   | 71.013,   | 482 s     | 68 s     |
  |                        |           | 71.641    | 71.641    |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+
  | gain_db, gain_cm_db    | slow_cold | 69.828,   | 69.828,   | 427 s     | 67 s     |
  |                        |           | 70.868    | 70.867    |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+
  | gain_db, gain_cm_db    | slow_hot  | 67.839,   | 67.836,   | 382 s     | 70 s     |
  |                        |           | 69.944    | 69.944    |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+
  | gain_db, gain_cm_db    | fast_cold | 71.375,   | 71.376,   | 488 s     | 76 s     |
  |                        |           | 71.821    | 71.821    |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+
  | settle_ns, x1_step_v   | typical   | 103.13,   | 102.55,   | 145 s     | 49 s     |
  |                        |           | 0.52197   | 0.52194   |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+
  | settle_ns, x1_step_v   | slow_cold | 105.53,   | 105.11,   | 148 s     | 50 s     |
  |                        |           | 0.55547   | 0.55528   |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+
  | settle_ns, x1_step_v   | slow_hot  | 114.42,   | 114.04,   | 142 s     | 59 s     |
  |                        |           | 0.54362   | 0.54416   |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+
  | settle_ns, x1_step_v   | fast_cold | 93.98,    | 93.31,    | 133 s     | 52 s     |
  |                        |           | 0.50781   | 0.50821   |           |          |
  +------------------------+-----------+-----------+-----------+-----------+----------+

  The gain bench's state span moved by 0.50 mV at most. The largest changes
  are 0.004 dB of gain, 0.68 ns of settling and 0.54 mV of step, all within
  the tolerances above.

  The offset deck was compared on the netlist that the sign-off uses, at
  slow_cold, with the first 16 mismatch samples, since a deck change keeps
  every draw and each sample pairs with its own. The committed deck, reltol
  1e-5 over 16 clocks, is given in mV, and each other column gives a
  setting's difference from it in mV (``signoff sim signoff/adc.toml
  integrator1_offset --corner slow_cold --samples 16`` in scratch copies, and
  the first column of reltol 3e-4 over 4 clocks from ``bash .ci/run`` on a
  clean clone of 73c8e05, 2026-12-27).

  =======  =========  =========  =========  =========  =========  =========
  Sample   1e-5, 16   3e-4, 4    3e-4, 8    3e-4, 16   1e-4, 4    1e-4, 8
  =======  =========  =========  =========  =========  =========  =========
  1        +0.0192    +0.0020    -0.0002    -0.0033    +0.0029    -0.0004
  2        +0.0413    -0.0007    -0.0070    -0.0131    +0.0037    -0.0026
  3        +0.3593    -0.0169    -0.0259    -0.0324    +0.0030    -0.0060
  4        +0.3233    +0.0110    +0.0068    +0.0046    +0.0133    +0.0101
  5        +0.1506    +0.0094    +0.0082    +0.0071    +0.0076    +0.0061
  6        -0.1245    +0.0184    +0.0139    +0.0104    +0.0153    +0.0110
  7        +0.0427    +0.0190    +0.0139    +0.0092    +0.0149    +0.0092
  8        +0.1065    +0.0070    +0.0033    +0.0005    +0.0066    +0.0030
  9        +0.0947    +0.0099    +0.0058    +0.0031    +0.0082    +0.0044
  10       +0.3262    +0.0058    +0.0018    -0.0004    +0.0058    +0.0020
  11       +0.2088    +0.0127    +0.0126    +0.0135    +0.0092    +0.0075
  12       +0.4206    +0.0415    +0.0209    +0.0046    +0.0396    +0.0188
  13       +0.3171    +0.0074    +0.0014    -0.0027    +0.0080    +0.0026
  14       -0.0390    +0.0239    +0.0133    +0.0046    +0.0197    +0.0090
  15       +0.5269    -0.0079    -0.0113    -0.0124    -0.0050    -0.0088
  16       -0.3432    -0.0120    -0.0162    -0.0202    -0.0013    -0.0056
  =======  =========  =========  =========  =========  =========  =========

  Only reltol 1e-4 over 8 clocks kept every sample within 0.02 mV
  (0.0188 mV at most). reltol 3e-4 moved sample 3 by 0.026 and 0.032 mV
  over 8 and 16 clocks, and a 4-clock window moved sample 12 by about
  0.04 mV at either tolerance. Without mismatch the chosen deck reads
  0.0159 mV against 0.0130 mV. reltol 3e-4 over 4 clocks had first held the
  nominal run and samples 1 to 4 within 0.0084 mV on the merged netlist, and
  the clean-clone run of 73c8e05 used it before the sixteen pairs showed the
  differences. A run of the chosen deck took about 83 s with eight
  simulations on the machine, against about 57 s for reltol 3e-4 over
  4 clocks and 3.5 to 4.4 minutes before.

  A preset start was tried first and dropped. The cmfb node of each OTA has
  no DC path, so the operating point leaves it near 0 V with the outputs at
  the rail. Setting cmfb to vbn from a first operating point (through
  ``alterparam`` and ``reset``), the outputs and OTA gates to 0.9 V and the
  summing nodes and Ci plates to 0.6 V with ``.ic`` settled the loops in
  3 clocks instead of 16. But the start from the rail leaves X1 between -7
  and +11 mV, and the extracted integrator leaks 1.35e-3 of X1 a clock, so
  the offset deck reads part of that state as drift. Preset to X1 = 0, the
  nominal offset read -0.0153 mV against 0.0122 mV, the first four samples
  moved by 0.03 to 0.04 mV, the gain bench's states by 6 to 11 mV and the
  settling step by 16 to 46 mV. Fewer clocks from the rail without presets
  moved the figures too: 8 warm-up clocks gave 67.55 dB of gain at slow_hot
  against 67.84 dB.

Step deck of the model
  The loop model takes gain1, vos1 and eps1 from one transient,
  ``benches/model/integrator1_steps.sp``, which a whole sign-off runs five
  times (``model_sndr`` at slow_hot, ``model_agreement`` at typical and
  slow_cold, and the planted fault's rerun of ``model_sndr``). It now runs
  at reltol 3e-4 instead of 1e-5, with its step cap, absolute tolerances and
  measures unchanged. The tolerances, set before the comparison, were gain1
  within 0.1 dB, vos1 within 0.02 mV, the fitted time constant of both steps
  within 2%, the model's SNDR at slow_hot within 0.3 dB and every other
  parameter unchanged in its printed digits. The runs were ``signoff sim
  signoff/adc.toml model_sndr --corner NAME`` in scratch copies
  (2026-12-27), each difference new less committed.

  =========  ===========  ==========  =======================  ===========  =============
  Corner     gain1        vos1        tau, step_0 and step_1   SNDR         Step deck run
  =========  ===========  ==========  =======================  ===========  =============
  typical    -0.0001 dB   +0.0014 mV  -0.01%, -0.02%           +0.352 dB    221 to 110 s
  slow_cold  -0.0012 dB   +0.0018 mV  -0.25%, +0.23%           -0.805 dB    233 to 126 s
  slow_hot   -0.0003 dB   +0.0007 mV  +0.01%, -0.22%           -0.256 dB    226 to 98 s
  =========  ===========  ==========  =======================  ===========  =============

  The other parameters kept every digit. The SNDR is judged at slow_hot
  alone, and its moves elsewhere are given for reference. Note that the
  model's SNDR scatters by about 1 dB for changes far inside these
  tolerances. With vos1 scaled by 0.99 to 1.01 and gain1 by 0.9999 to
  1.0001 on the committed parameters, ten model runs a corner read 79.88 to
  80.94 dB at slow_hot, so the 0.3 dB held partly by chance. reltol 1e-3 and
  a 1 ns step cap held every parameter but moved the SNDR at slow_hot by
  -0.37 and -0.69 dB, and were not kept.

Step of the modulator benches
  ``modulator_dc`` and ``modulator_startup`` now let the step grow to 5 ns
  between edges instead of 1 ns. Each pair below gives a run at a 0.5 ns step
  cap, then the run at 5 ns, both on the netlist without the shorted dummies.
  The 0.5 ns runs were ``signoff sim signoff/adc.toml modulator_dc
  modulator_startup`` in scratch copies with only the ``.tran`` line changed
  (2026-12-27), and the 5 ns runs are those of ``bash .ci/run`` on a clean
  clone of 98e0a7d (2026-12-27), which read the same figures as the run of
  73c8e05.

  ===========  =====  ===========  ==================  ==============  =========
  Corner       x      Ones         Supply, uA          ota2 CM, mV     Overlap
  ===========  =====  ===========  ==================  ==============  =========
  typical      -0.6   38, 38       299.53, 299.53      882.3, 882.5    0, 0
  typical      0      96, 96       299.66, 299.67      882.4, 882.4    0, 0
  typical      0.6    154, 154     299.54, 299.52      882.5, 882.3    0, 0
  slow_cold    -0.6   39, 38       290.91, 290.90      890.0, 890.4    0, 0
  slow_cold    0      96, 96       291.09, 291.02      890.2, 890.5    0, 0
  slow_cold    0.6    154, 154     290.92, 290.90      890.1, 890.4    0, 0
  slow_hot     -0.6   39, 38       297.62, 297.61      887.6, 887.8    0, 0
  slow_hot     0      97, 96       297.77, 297.76      887.5, 887.7    0, 0
  slow_hot     0.6    153, 154     297.62, 297.62      887.6, 887.3    0, 0
  fast_cold    -0.6   38, 38       304.60, 304.63      874.5, 873.5    0, 0
  fast_cold    0      96, 96       304.79, 304.75      873.6, 873.6    0, 0
  fast_cold    0.6    154, 153     304.59, 304.62      873.9, 873.6    0, 0
  ===========  =====  ===========  ==================  ==============  =========

  ===========  ========  ================  ==============  ==============  ==============
  Corner       Clocks    VREFP peak, nA    VREFP avg, nA   CM1, mV         CM2, mV
  ===========  ========  ================  ==============  ==============  ==============
  typical      4, 4      81.7, 83.8        14.4, 14.1      901.6, 901.7    896.4, 896.3
  slow_cold    3, 3      73.5, 76.0        14.3, 14.1      903.0, 903.0    898.8, 899.4
  slow_hot     3, 3      73.3, 73.3        5.6, 5.4        903.2, 903.3    897.5, 897.6
  fast_cold    4, 4      89.1, 91.2        14.5, 14.2      899.9, 900.0    894.1, 892.5
  ===========  ========  ================  ==============  ==============  ==============

  Every figure is within its tolerance: the ones counts differ by one at
  most, the supply current by 0.07 uA, the lowest input common mode of ota2
  by 1.0 mV, the VREFP current by 2.5 nA and the final common modes by
  1.7 mV, the start-up clocks are equal and the reference selects never
  overlap. The same comparison on the merged netlist of the attempt above
  held as well. The 0.5 ns runs took about 22 to 64 minutes each and the
  5 ns runs 5 to 7 minutes, on a machine loaded by other simulations for the
  former.

  Looser solver tolerances on top of the 5 ns step were tried on the merged
  netlist and dropped. With reltol 2e-3, abstol 1e-10 and chgtol 1e-13 a
  20 us run took 141 s against 213 s, but at slow_hot, x = -0.6 the lowest
  input common mode of ota2 read 868.6 mV against 887.9 mV at 5 ns alone,
  and at typical, x = -0.6 the ones count read 40 against 38.

Offset samples on the new netlist
  The offset row's 20 samples on the netlist without the shorted dummies are
  a new set of draws. Both sets are given below, Magic's netlist with the
  committed deck from ``signoff sim signoff/adc.toml integrator1_offset
  --corner slow_cold --samples 20`` in a clone of 6941c12 (2026-12-27,
  which read the figures of the clean-clone run of 0f19f06), and the new
  netlist with the new deck from ``bash .ci/run`` on a clean clone of
  98e0a7d (2026-12-27). This new set is the offset rows' evidence from now
  on. Without mismatch the two read 0.0130 and 0.0159 mV, within the
  0.02 mV of the tolerances.

  ========  ====================  ====================
  Sample    Before, mV            Now, mV
  ========  ====================  ====================
  1         +0.362                +0.019
  2         +0.249                +0.039
  3         -0.087                +0.353
  4         +0.202                +0.333
  5         +0.090                +0.157
  6         +0.148                -0.113
  7         +0.019                +0.052
  8         +0.031                +0.109
  9         +0.111                +0.099
  10        +0.115                +0.328
  11        -0.360                +0.216
  12        -0.224                +0.439
  13        -0.051                +0.320
  14        +0.023                -0.030
  15        +0.045                +0.518
  16        +0.283                -0.349
  17        -0.059                +0.003
  18        +0.122                +0.257
  19        -0.042                +0.419
  20        +0.004                +0.106
  ========  ====================  ====================

  The new set spans -0.349 to +0.518 mV, inside the 1 mV row, with a mean of
  +0.164 mV and a standard deviation of 0.212 mV, against -0.360 to
  +0.362 mV, +0.049 mV and 0.168 mV before. Eight samples lie outside the
  0.3 mV stretch row, against 2 before. The two means differ by about twice
  their standard error, and the committed deck on the new netlist read the
  same first 16 samples within 0.019 mV (the table above), so the shift
  comes from the new draws.

Result
  ``bash .ci/run`` on a clean clone of 98e0a7d (8 cores, empty HOME,
  2026-12-27) spent 155.2 CPU-minutes of simulation, against about 360 on a
  clean clone of 6941c12, and took 25 min 46 s. The twelve ``modulator_dc``
  runs took 69.6 CPU-minutes, the 21 offset runs 28.5, the two
  ``model_agreement`` runs 16.6 and the rest 40.5. The README gives the
  table of every bench from ``make cpu-table``.

Device voltages in the modulator benches
----------------------------------------

Both modulator benches save every node (``.save all``) and write a binary
raw file, ``run.raw``, at the end of their control block. Their post
script, ``scripts/modulator_figures.py``, flattens the run folder's
``run.sp`` and ``cells.spice`` down to every kit MOS and MIM capacitor,
maps each terminal to its saved vector (``v(xmod.xint1.xug_p_xdriver_top)``
and so on, ground being 0), and prints the figures below. It removes the
raw file when it is done and says so in ``post.log``, because a 110 us
``modulator_dc`` run writes about 720 MB. It fails, and prints no figure,
when the raw file is missing, empty or truncated, when a device terminal has
no vector, when a model is neither a subcircuit nor a kit device, and when no
device is found. ``modulator_dc`` keeps one post command, which prints the
ones-density figures of ``scripts/ones_density.py`` first.

==============================  =========================================================
Figure                          Definition
==============================  =========================================================
device_voltage_over_vdd_v       largest voltage over the whole run between drain, gate
                                and source of any MOS, taken in pairs, or between the
                                two plates of any MIM capacitor, less the corner's vdd
junction_reverse_max_v          largest reverse voltage of any source or drain junction
                                to its bulk or well
junction_forward_max_v          largest forward voltage of any source or drain junction
                                to its bulk or well
==============================  =========================================================

``modulator_startup`` takes the figures over the whole start-up from 0 V and
``modulator_dc`` over every clock from its DC start. The rows
``device_voltage`` (``modulator_dc``, every corner, x = -0.6, 0 and +0.6) and
``device_voltage_startup`` (every corner) allow 0.05 V over vdd for edge
overshoot. The post log also lists the eight largest pairs, reverse and
forward junctions, each with its device and time, and the largest pair in
each block.

The bulk pairs are printed apart and not judged by the rows. Once a channel
has formed, the gate oxide sees the channel and not the bulk, and a
bootstrapped nfet on a grounded p-well has its gate and both its terminals
vdd or more above the well by design. The kit's page (SkyWater SKY130 PDK
documentation, Device Details, 1.8V NMOS FET, "Operating Voltages where
SPICE models are valid") gives VDS and VGS from 0 to 1.95 V and VBS from
+0.3 to -1.95 V.

Device voltages beyond vdd
--------------------------

Every corner misses both device rows (tables below). The largest pairs come
from the four causes below, none of which is fixed yet. They were told apart
in 6 us scratch copies of the ``modulator_dc`` run folders at x = +0.6 with
the committed circuits, at trapezoidal steps as committed and at gear
integration (scratch clone A13, 2026-12-27).

Trapezoidal steps on floating stack nodes
  The pfet stack node ``n2s`` of the clock generator's phase 2 NOR drops to
  -1.30 V at fast_cold when clk rises and stays there, so ``XMP_n2a`` reads
  3.34 V from drain to gate. Both pfets are off at that point and nothing
  holds the node. At gear integration the same deck keeps ``n2s`` between
  0.50 and 1.99 V. This sets the fast_cold figures of both rows and most of
  the typical ones. ``xmu=0.4`` left ``n2s`` at -0.38 V, and ``xmu`` of 0.2
  and 0.05 held it at 0.54 V but moved none of the other pairs below. Side by
  side, gear took 24.8 s for the same 6 us against 20.0 s, about 1.6 times
  as long once the 12 s of loading the kit is taken off, which the
  sign-off's time cannot carry. The benches keep trapezoidal steps, and
  their device figures include this excursion.

Miller kicks at logic outputs
  At gear integration 178 devices exceed vdd by more than 0.05 V at typical,
  204 at slow_cold, 170 at slow_hot and 177 at fast_cold, nearly all in
  logic. A fast input edge pulls a gate's output beyond the rail through the
  gate-drain capacitance before the gate responds. The long-channel delay
  inverters of the clock generator are among the worst: at typical ``k2``
  falls to -0.30 V when ``k1`` falls, so ``XMP_d2a`` sees 2.10 V. The
  comparator's NAND stacks (``qstack`` at -0.29 V at fast_cold) and the
  select logic of both reference DACs, kicked by the edges of y and yb, add
  0.15 to 0.3 V. The wire loads of the schematic blocks (below) slow these
  edges, and the figures after them are given at the end of this section.

Stack node of the boost driver
  When the enable falls, ``XMreleasenb`` turns off and its drain, the
  ``hold`` node between it and ``XMreleasena``, is pulled to -0.45 V by the
  falling gate. It stays there while ``release`` rises to vdd, so
  ``XMreleasena`` of the second integrator's unity-gain switches sees
  2.25 V from drain to source at typical, at gear as well. This pair sets
  the slow_cold figures of both benches. At slow_hot the comparator's
  stack node ``sepstack`` sets them the same way.

First clock after the DC start
  The DC point of ``modulator_dc`` holds ph2 with both OTA outputs at the
  rail and the plates of Cs1 and Ci1 floating at their leakage values
  (``cs_p`` at 1.18 V, ``s_p`` and ``ci_p`` near 0 V). The first ph1e
  pulls the summing nodes to VREFN, and the 0.6 V step reaches the floating
  bottom plates of Cs1. ``cs_p`` reaches 1.93 V at typical and 1.97 V at
  fast_cold, the first integrator's reference-DAC nfets see up to 1.93 V
  from gate to source, the p+ drains of the VREFP switches forward-bias into
  their well by 0.59 V, and the VREFP pin rises to 1.32 to 1.36 V for a few
  nanoseconds. As the OTA outputs fall from the rail, Ci1's open plates go
  to -0.6 to -0.73 V, which forward-biases the n+ junctions of
  ``XMN_ci`` by 0.62 V. In the second integrator the CMFB plates, charged
  from the OTA outputs at the rail, put 2.20 to 2.33 V across ``XMTpn2``,
  and the well of the charging pfet of its unity-gain switches starts below
  vdd, which sets the largest forward junction of every ``modulator_dc``
  run (0.79 V at typical, 0.86 V at slow_cold). These pairs stay below the
  logic kicks above, so they do not set the judged figure.

Over a whole typical run, the first integrator's largest pair is a
select-logic pfet of its reference DAC driven by y or yb, at 1.98 V. At
fast_cold it is ``XMN_ci_p``, 2.16 V from gate to source at 1.29 us, whose
cause has not been looked at.

At start-up the largest forward junction is the charging pfet of the first
integrator's boosted and bootstrapped switches, whose p+ source on vdd runs
0.73 V above its well (the boost capacitor's top plate) while vdd ramps
(1.42 to 1.48 us at typical).

The boost-terminal-voltage row of ``signoff/pending`` stays, since the rows
are not met, with the figures on the extraction added.

Current back into the references
--------------------------------

The CMFB refresh capacitors take their charge from the OTA outputs, which
start at the vdd rail, and hand it to VREFP and VREFN. ``modulator_startup``
now prints the current back into each reference over the whole start-up,
positive into the bench's source:

==========================  ==========================================================
Figure                      Definition
==========================  ==========================================================
vrefp_into_peak_ua          largest current into VREFP
vrefp_into_mean_ua          mean over the run of the current into VREFP, the outward
                            current counted as 0
vrefn_into_peak_ua          largest current into VREFN
vrefn_into_mean_ua          mean of the current into VREFN, counted the same way
vrefn_net_mean_ua           mean of the signed current into VREFN
==========================  ==========================================================

The rows ``vrefp_back_current`` and ``vrefn_back_current`` hold each mean at
5 uA or less. Both references come from the bench through 1 kohm, so 5 uA
moves a pin by 5 mV, 0.8% of Vref, which moves the ones density at
x = +-0.6 by 0.0025, a twelfth of the ones-density row. VREFN sinks current
in normal operation, because the plates that it returns to 0.6 V were
sampled above it, so its mean is not zero. The peaks, 61 to 181 uA, are
single charge-sharing events of the switched capacitors through the bench's
1 kohm and are printed only.

Switch order of the second integrator
-------------------------------------

The second integrator's reference switches (its ``reference_dac``, enabled
by ph1e and delayed by two inverters) opened before ``XMN_ci_p`` and
``XMN_ci_n`` opened on ph1. That is the reverse of bottom-plate order, so
the switches' turn-off charge went through Cd2 into Ci2. ``XMN_ci_p`` and
``XMN_ci_n`` now open on ph1e, two inverters ahead of the Cd2 switches, and
the comparator strobes X2 0.8 to 1.2 ns after Ci2 has opened.

Its resets and unity-gain switches closed on the rise of ph2e, 1.3 to 1.8 ns
after the comparator's strobe on the fall of ph1, while the comparator needs
2.4 ns at 1 mV at slow_cold. X2 collapsed to the common mode once the
unity-gain switches closed. The same edge left only 0.12 ns at slow_cold
between the first integrator's input switches opening and these switches
closing, which is the smallest gap of the gate-gap row below. A NAND of ph2e
and ph2 with an inverter (``XMN_l1`` to ``XMP_li``) now drives them, so they
close on the rise of ph2 and still open on the fall of ph2e, 0.11 to 0.16 ns
later than before and 0.9 ns or more ahead of ph2. In 8 us scratch copies of
the ``modulator_dc`` run folders at x = +0.6 (2026-12-27), the unity-gain
gate of the second integrator rose 5.3 ns after the strobe at slow_cold and
2.7 ns at fast_cold, and the smallest ph1-to-ph2 gap grew from 0.12 to
2.60 ns at slow_cold and from 0.22 to 1.44 ns at fast_cold.

Against the committed runs (``bash .ci/run`` on a clean clone of 98e0a7d,
the 5 ns columns of the simulation cost section), the ones counts move by one
at most, the supply current by 0.10 uA, the lowest input common mode of ota2
by 2.0 mV at most, the common modes at the end of start-up by 1.9 mV at most
and the VREFP current before vdd by 0.2 nA, and the start-up clocks are
equal, all within that section's tolerances (tables below).

The second integrator is also the load of ``integrator1_settling`` and of
the model's step deck. Its resets used to close on ph2e while the first
integrator's loop was still open, and the kick reached X1 through Cs2: in
the committed typical settling run X1 reads -58.7 mV 1 ns before ph2 rises,
against -1.3 mV now. The settling step (``x1_step_v``), taken from X1 at the
rise of ph2, therefore reads 15 to 45 mV smaller, and the X1 that the 16
warm-up clocks leave at zero increment fell from 4.5 to 0.6 mV at typical.
The settled X1 of the step is 503.0 mV against 505.9 mV. These are changes
of the design, not of the solver, so the settling step's 1 mV tolerance does
not apply to them.

=========  ==============  ==============  ==========  ==============
Corner     settle_ns       x1_step_v       gain1       vos1, mV
=========  ==============  ==============  ==========  ==============
typical    102.52, 103.01  0.5219, 0.4963
slow_cold  106.50, 106.91  0.5554, 0.5121
slow_hot   115.32, 116.15  0.5442, 0.4990  2658, 2661  0.0418, 0.0557
fast_cold  92.16, 92.42    0.5083, 0.4929
=========  ==============  ==============  ==========  ==============

===============  =========  =========  =========
Row              Corner     Committed  Now
===============  =========  =========  =========
model SNDR       slow_hot   80.581 dB  80.060 dB
model agreement  typical    0 counts   1 count
model agreement  slow_cold  0 counts   0 counts
===============  =========  =========  =========

Each pair, and each row of the second table, gives the committed run
first, then ``signoff sim signoff/adc.toml BENCH --corner C`` in scratch
clone A13 (2026-12-27). Every row holds: the settling time is within
200 ns, the model's SNDR at slow_hot is above 74 dB and the stretch 80 dB,
and the model agrees with the transistors within 4 counts. The model's SNDR moves by about 1 dB for parameter changes far
smaller than these (simulation cost section), so its 0.5 dB fall is not
read as a loss.

Decisions at the strobe
-----------------------

``decision_errors`` counts the 192 counted decisions of ``modulator_dc``
whose bit disagrees with the sign of X2 (``x2p`` less ``x2n``) at the
strobe, the rise of ph1b through vdd/2, where ``|X2|`` is above 1 mV. The
post log also gives how many counted strobes saw 1 mV or less and the
smallest ``|X2|``. The row ``decision_errors`` allows none. Before the change
above it also read 0 at every corner and x, with up to 3 strobes a run at
1 mV or less.

Gaps at the switch gates
------------------------

``gate_gap_ph1_to_ph2_ns`` and ``gate_gap_ph2_to_ph1_ns`` are the smallest
gaps over the 192 counted clocks between the last switch gate of one phase
falling through vdd/2 and the first gate of the other phase rising through
vdd/2. ``gate_gap_min_ns`` is the smaller of the two.

=====  =================================================================
Phase  Gates
=====  =================================================================
ph1    input switches of the first integrator (boosted gates), its
       unity-gain switches (boosted gates), ph1e (its resets and the
       second integrator's ``XMN_ci``), ph1 (the CMFB switches), the
       second integrator's reference selects
ph2    ph2 (the first integrator's ``XMN_ci``, Cd2's shorting gate),
       the NAND of ph2e and ph2 through its inverter (the second
       integrator's resets), the first integrator's reference selects,
       the second integrator's unity-gain switches (boosted gates)
=====  =================================================================

The row ``gate_gap`` asks for at least 0.1 ns. At a half-supply crossing
the gate is 0.81 to 0.99 V, so every switch with a terminal at VREFN or
above is already below its threshold, and a positive gap means that no
switch of one phase still conducts when the other phase closes. The
0.1 ns covers the interpolation between solver points at the edges. The
generator's own row asks for 1 ns at its pins, and the boost drivers take
most of it. The smallest gap is now from the first integrator's reference
selects opening to its resets closing on ph1e, 1.04 ns at typical. Before the
second integrator's switches waited for ph2, the smallest was from the first
integrator's input switches opening to the second integrator's resets
closing, 0.12 ns at slow_cold, on two switches that share no node.

Common-mode settling at start-up
--------------------------------

``modulator_startup`` reads each integrator's output common mode at the end
of both of its phases in each of 48 clocks from 2 us. ``cm_settle_clocks``
is the largest, over the four series, of the clocks until the common mode
stays within 5 mV of its last value. The row ``common_mode_settling`` allows
16 clocks, the warm-up that the integrator benches run before they measure,
and 5 mV is a tenth of the 50 mV that the headroom rows keep above Vdsat.
The count stands in for the phase margin of the CMFB loop on the
extraction. A second-order loop with a phase margin well below the 45 deg of
the ``ota_stability`` rows rings for several periods, with an overshoot of
about 25% at 45 deg, and would not stay within 5 mV in that time.

Figures of the modulator benches
--------------------------------

The figures are from ``signoff sim signoff/adc.toml modulator_dc --corner C
-j 3`` and ``signoff sim signoff/adc.toml modulator_startup --corner C`` in
scratch clone A13 (2026-12-27), on the extracted first integrator, with both
changes to the second integrator. The rows that these benches already had
read as follows.

=========  ====  ====  =============  ==========  ===========  ===========
Corner     x     Ones  Density error  Supply, uA  ota2 CM, mV  Overlap, ns
=========  ====  ====  =============  ==========  ===========  ===========
typical    -0.6  38    -0.0021        299.57      883.6        0
typical    0     96    +0.0000        299.72      883.4        0
typical    +0.6  153   -0.0031        299.58      883.3        0
slow_cold  -0.6  38    -0.0021        290.96      890.9        0
slow_cold  0     96    +0.0000        291.12      890.9        0
slow_cold  +0.6  154   +0.0021        290.96      891.0        0
slow_hot   -0.6  38    -0.0021        297.68      887.7        0
slow_hot   0     96    +0.0000        297.81      887.7        0
slow_hot   +0.6  154   +0.0021        297.68      887.9        0
fast_cold  -0.6  38    -0.0021        304.71      875.2        0
fast_cold  0     96    +0.0000        304.85      875.3        0
fast_cold  +0.6  154   +0.0021        304.70      875.6        0
=========  ====  ====  =============  ==========  ===========  ===========

The new figures of ``modulator_dc``, against 0.05 V over vdd, no decision
error and a gap of at least 0.1 ns:

=========  ====  ===========  ==========  ==========  ===============  ==============  ==============
Corner     x     Over vdd, V  Reverse, V  Forward, V  Decision errors  Gap 1 to 2, ns  Gap 2 to 1, ns
=========  ====  ===========  ==========  ==========  ===============  ==============  ==============
typical    -0.6  0.618        2.571       0.788       0                1.904           1.039
typical    0     0.827        2.563       0.788       0                1.922           1.041
typical    +0.6  0.772        2.570       0.788       0                1.916           1.041
slow_cold  -0.6  0.479        2.320       0.863       0                2.590           1.433
slow_cold  0     0.480        2.299       0.863       0                2.580           1.429
slow_cold  +0.6  0.486        2.324       0.863       0                2.566           1.438
slow_hot   -0.6  0.396        2.333       0.645       0                2.591           1.500
slow_hot   0     0.549        2.324       0.645       0                2.600           1.501
slow_hot   +0.6  0.421        2.349       0.645       0                2.603           1.501
fast_cold  -0.6  1.406        3.318       0.752       0                1.401           0.740
fast_cold  0     1.448        3.358       0.752       0                1.408           0.734
fast_cold  +0.6  1.387        3.290       0.752       0                1.405           0.747
=========  ====  ===========  ==========  ==========  ===============  ==============  ==============

``modulator_startup``, against 16 clocks of common-mode settling and 5 uA
back into each reference (VREFP off is the existing row's current while vdd
is below 0.4 V):

=========  ======  =========  =============  ==============  ==============  ==============  ==============  =============
Corner     Clocks  CM clocks  VREFP off, nA  VREFP peak, uA  VREFP mean, uA  VREFN peak, uA  VREFN mean, uA  VREFN net, uA
=========  ======  =========  =============  ==============  ==============  ==============  ==============  =============
typical    4       6          83.9           183.9           0.202           101.8           1.945           1.593
slow_cold  3       5          76.1           85.4            0.134           60.9            2.569           2.139
slow_hot   3       5          73.5           139.4           0.195           68.0            2.289           1.962
fast_cold  4       6          91.4           145.7           0.191           134.5           1.657           1.317
=========  ======  =========  =============  ==============  ==============  ==============  ==============  =============

=========  ===========  ==========  ==========  =======  =======
Corner     Over vdd, V  Reverse, V  Forward, V  CM1, mV  CM2, mV
=========  ===========  ==========  ==========  =======  =======
typical    0.794        2.526       0.729       901.8    895.6
slow_cold  0.480        2.231       0.789       902.9    898.8
slow_hot   0.545        2.326       0.537       903.2    896.6
fast_cold  1.402        3.314       0.741       899.7    894.4
=========  ===========  ==========  ==========  =======  =======

Cost of the device figures
--------------------------

``.save all`` and the ``write`` of the raw file cost no measurable time: a
20 us copy of the ``modulator_dc`` run folder at typical took 68.3 s with
them and 71.4 s with the committed ``.save`` line, side by side. The raw
file holds about 720 MB for a ``modulator_dc`` run and 170 MB for a
``modulator_startup`` run, and it lives only until the post script ends, so
three runs at once need about 2.2 GB of disk. The post script took 3.4 to
4.0 s of CPU for each ``modulator_dc`` run and 1.0 s for each
``modulator_startup`` run, 47 s over the 16 runs of a sign-off. The twelve
``modulator_dc`` runs took 69.5 CPU-minutes with three at a time and the
four ``modulator_startup`` runs 4.8, against 69.6 and 4.2 in the committed
clean-clone run, whose machine load differed. The six transistors added to
the second integrator and the new control-block lines add nothing that these
times can resolve. The whole addition is about 1 CPU-minute of a sign-off.

Ideal decision in the block benches
-----------------------------------

The settling, gain and offset benches of the first integrator and the
model's step deck (``benches/model/integrator1_steps.sp``) drove y, yb and
ready from ideal sources with 0.2 ns edges and no source impedance. Only the
settling bench loaded X1, with a second integrator whose decision was held,
so its state ran to the rail. The gain and offset benches left X1 unloaded.

Each of the four decks now drives y, yb and ready through a copy of the
comparator's output stage, with the comparator's device sizes: the two
break-before-make NORs and the ready chain of four long-channel inverters and
its driver. The sources set the latch nets q, qn and separated_n, so the
integrator sees the latch's output impedance and edges. The nets also carry
the modulator's wire estimates between blocks (35 fF on y and yb, 65 fF on
ready and 190 fF on each side of X1, from the wire loads below; the runs in
the table were made with the earlier 20 and 30 fF). The comparator itself was not used, because its ready follows its own
resolution time. The settling bench's late decision, ready 14 ns after the
clock falls, is the worst case of the design review and would need an input
of a few nanovolts.

The copy adds its own delay to the sources' timing, so every edge now comes
later, never earlier. In the settling bench ready rises 14.4 to 15.1 ns after
the clock falls (13.6 ns from the ideal source, between half-supply
crossings), and the deck stops with an error if it rises earlier than
13.6 ns. The copy is placed after the first integrator in every deck. The kit
hands out mismatch draws in netlist order, and a first version with the copy
ahead of the integrator gave each offset sample a new draw (sample 17 read
-0.431 mV against 0.003 mV).

All four decks now load X1 with the second integrator (schematic), on its own
references and a decision that alternates in ph2 of every clock, as the step
deck already did. The gain deck alternates it on its own 2.24 us clock.

The table compares the committed decks with the new ones on the same netlist,
the extracted first integrator without its shorted dummies. The committed
figures are from ``signoff sim signoff/adc.toml BENCH --corner NAME`` in a
scratch clone of 94a824d. The new settling figures are from ``signoff run
signoff/integrator1.toml --only spec`` and the others from the same
``signoff sim`` commands, in a scratch clone of 3397c0a. The 20 samples ran
with ``--samples 20`` at 8239ab1, whose decks differ from 3397c0a only in how
the common mode is read after the run. All runs are from 2026-12-27.

==========================  ===========  ====================  ====================
Figure                      Corner       Committed decks       New decks
==========================  ===========  ====================  ====================
settle_ns, x1_step_v        typical      102.52, 0.52193       101.22, 0.52265
settle_ns, x1_step_v        slow_cold    106.50, 0.55541       107.30, 0.53243
settle_ns, x1_step_v        slow_hot     115.32, 0.54418       112.93, 0.53237
settle_ns, x1_step_v        fast_cold    92.16, 0.50826        90.84, 0.52017
gain_db, gain_cm_db         typical      71.013, 71.641        71.008, 71.642
gain_db, gain_cm_db         slow_cold    69.554, 70.600        69.555, 70.602
gain_db, gain_cm_db         slow_hot     67.595, 69.732        67.631, 69.733
gain_db, gain_cm_db         fast_cold    71.655, 72.102        71.666, 72.103
offset_mv, no mismatch      slow_cold    0.0159                0.0206
offset_mv, 20 samples       slow_cold    -0.349 to 0.518       -0.284 to 0.544
gain1                       slow_hot     2658.02               2659.02
vos1                        slow_hot     41.816 uV             41.596 uV
tau of step_0, step_1       slow_hot     11.815, 11.546 ns     11.844, 11.592 ns
eps1                        slow_hot     1.864e-9              1.958e-9
model_sndr sndr_db          slow_hot     80.581                80.830
==========================  ===========  ====================  ====================

The limits are 200 ns of settling, 60 dB of gain, 0.3 mV of offset without
mismatch, 1 mV over the 20 samples with 0.3 mV as the stretch, and 74 dB of
SNDR with 80 dB as the stretch. Every one of these rows is still met. The
stretch offset row is still missed, by 3 samples instead of 8, the worst
being sample 15 at 0.544 mV (0.518 mV before). The samples pair with those of
the committed deck and moved by -0.084 to +0.065 mV. The settling step moved
by up to 23 mV (slow_cold), most of it in its starting value. The SNDR is
sensitive to the last digits of its parameters: the deck of 3ab2847, whose
only difference is the netlist order, read 80.587 dB with the same
parameters to four digits.

Each pair of run times below comes from the committed and the new deck run
side by side at the same time, with other simulations on the machine.

======================================  ===========  =========  =========
Run                                     Corner       Committed  New
======================================  ===========  =========  =========
``integrator1_offset``, no mismatch     slow_cold    94 s       158 s
``integrator1_settling``                typical      69 s       82 s
``integrator1_gain``                    slow_hot     81 s       145 s
``model_sndr``, whole command           slow_hot     144 s      147 s
``model_sndr``, step deck alone         slow_hot     107 s      112 s
======================================  ===========  =========  =========

A whole sign-off runs the offset deck 21 times, the gain deck 4 times, the
settling deck 8 times and the step deck 4 times, which these pairs put at
about 29 CPU-minutes more. The row on the common mode below is read from the
offset deck's own run at slow_cold, so it adds no run. Most of the
increase is the second integrator's own simulation. The 21 offset runs of
``--samples 20`` took 28.2 CPU-minutes on the committed deck and 54.2 on the
new one, in runs at different times of the evening.

Loops read from the step responses
----------------------------------

The phase-margin rows run ``ota_stability`` on the schematic OTAs with
estimated loads, while the extraction puts 757 fF on outp against the 150 fF
estimated there. A probe cannot be placed inside the flat extracted netlist,
so the loops are also read from the step responses that the extracted runs
already make.

The settling bench prints the overshoot of the full-scale step past its final
value (``overshoot_pct``, in percent of the step) and the number of
excursions beyond the 0.1% band on alternating sides of the final value,
counted from the first one past it (``ring_count``). A second-order loop with
60 degrees of phase margin overshoots by about 9% and then undershoots by
about 0.8%, so it leaves the band twice. The rows ``settling_overshoot``
(at most 9%) and ``settling_ringing`` (at most 2 excursions) stand for the
60 degrees that the specification asks of the differential loop. At every
corner the step reaches its final value from one side: the overshoot is
under 0.00001% and no excursion is counted.

The offset bench reads the output common mode of X1 in each phase of clocks
16 to 24, against its value 3 ns before the phase ends. It prints the largest
deviation (``cm_deviation_mv``), the time until the common mode stays within
1 mV (``cm_settle_ns``) and the ring (``cm_ring_pct``), the largest swing to
the other side after the peak in percent of the peak. For a second-order loop
that ratio equals the overshoot of its step response, about 23% at 45 degrees
of phase margin, so the row ``ota1_cm_ring`` (at most 23%) stands for the 45
degrees that the specification asks of the common-mode loops. The ring is
read from 3 ns after the last switching edge of the phase, ready falling in
ph1 and rising in ph2, because each edge kicks the common mode for about
2 ns. Read from the phase's own edge, the kick was taken as the peak and the
ring read 92% at typical. A phase whose common mode moves less than 1 mV
after its edges is not read, and the deck fails if no phase is read.

===========  ===============  ==============  ===========
Corner       cm_deviation_mv  cm_settle_ns    cm_ring_pct
===========  ===============  ==============  ===========
typical      18.9             61.5            24.4
slow_cold    57.1             186.2           29.5
slow_hot     19.7             39.9            10.2
fast_cold    24.5             57.8            14.2
===========  ===============  ==============  ===========

The figures are from ``signoff sim signoff/adc.toml integrator1_offset
--corner NAME --samples 0`` in a scratch clone of 3397c0a (2026-12-27). The
row runs at slow_cold alone, where the offset deck runs, and is missed there;
it stands in ``signoff/pending``. The ``common_mode_settling`` row reads the
common-mode loop at every corner from ``modulator_startup``. At
slow_cold the largest ring is in ph2, after the reference switches close: the
common mode rises 19 to 21 mV and then swings 5.6 mV to the other side about
65 ns later. That swing stays at 5.6 mV while the peak moves, which a single
second-order loop would not do, so it may be a second, slower disturbance
rather than the loop ringing. At typical the largest ring is in ph1, where
the peak read after the edges is only 1.3 to 2.9 mV. A scratch ngspice run of
the committed offset deck, outside signoff and with the common mode written
out, showed a 5.7 mV swing in ph2 at slow_cold without the second
integrator and the output stage.

Transmission gates as instantiated
----------------------------------

``transmission_gate_resistance`` measured a gate of a 2 um nfet and a 4 um
pfet, while the CMFB's refresh gates (``XMTpn1`` to ``XMTnp2`` of
``sc_cmfb``) were 1 and 2 um. ``switch_resistance`` now holds copies of the
gates at the sizes of the circuits, the CMFB output gate over 0.65 to 1.15 V,
where the OTA outputs swing, and the Cd2 plate short of the second integrator
(``XMN_sh_d``, ``XMP_sh_d``) over 0.6 to 1.2 V, the two reference levels that
its plates take. A test (``tests/test_switch_bench_sizes.py``) fails when a
bench gate and its circuit device differ in model, W, L or junctions. The new
row ``cd2_short_resistance`` holds the plate short to the same 10 kohm.

Both bench gates pass 50 uA, as before. At slow_cold a scratch deck with the
header that ``signoff sim`` wrote (``ngspice -b``, 2026-12-27) read the 1/2 um
gate at 11.45 kohm at most over 0.65 to 1.15 V and 11.60 kohm at most over 0.6
to 1.2 V (at 1.2 V). The refresh gates are now 2 and 4 um in ``sc_cmfb``, in
both integrators. The 8.8 kohm of the row is an average over the 0.44 V that
50 uA drops across the gate. Note that at 0.5 uA the same deck read the 2/4 um
gate at 99.5 kohm at 0.89 V, where both devices sit near their thresholds at
1.62 V and 0 C. With the 0.2 pF refresh capacitor that is a time constant of
about 20 ns, short against the 236 ns of the phase, but no row judges that
figure and the CMFB's settling through it has not been simulated apart.

The resized block matches and passes. ``make layout extraction`` and
``signoff run signoff/integrator1.toml --only drc,lvs,pex`` in the scratch
clone (2026-12-27) passed DRC, matched 221 devices and 23 ports, and gave
integrator1.wiring_fF = 7241 against 7222, with the block still 312.9 um x
367.5 um. The CMFB plates gained about 1 fF each. The extraction lists its
devices in another order, so the mismatch samples of the offset rows below are
a new set of draws and no sample pairs with its old number.

The figures below come from ``signoff sim signoff/adc.toml switch_resistance
--corner typical,slow_cold,slow_hot,fast_cold`` in the scratch clone
(2026-12-27). The output gate's figures are unchanged, since the bench gate
had the new size already.

==============================  =========  =========  =========  =========
Figure, ohm                     typical    slow_cold  slow_hot   fast_cold
==============================  =========  =========  =========  =========
CMFB output gate, 2/4 um        4019       8834       5357       1825
Cd2 plate short, 1/2 um         6599       11598      8376       3717
==============================  =========  =========  =========  =========

The plate short missed the row at slow_cold by 16%, so ``XMN_sh_d`` and
``XMP_sh_d`` are now 2 and 4 um as well, and the bench's copy follows them.
``signoff sim signoff/adc.toml switch_resistance --corner slow_cold`` on main
after the change (2026-12-27) read 8834 ohm for both gates. Both gate rows
now run at every corner, where the bench runs for the bootstrap rows anyway.

The larger gates put twice the channel charge on the refresh plates, and so
on cmfb. The first integrator's offset and settling were rerun in a clone of
the resize alone and again with the wire loads below, since the offset and
settling benches also simulate the bias block and the clock generator. Both
sets of 20 samples are given in mV, the earlier one from ``bash .ci/run`` on a
clean clone of 98e0a7d.

==========================  ================  ================  ================
Figure                      Before            Resize alone      Resize and wires
==========================  ================  ================  ================
offset without mismatch     0.0159            0.0124            0.0159
20 samples, range           -0.349 to +0.518  not run           -0.216 to +0.353
20 samples, mean and sigma  +0.164, 0.212     not run           +0.081, 0.118
samples beyond 0.3 mV       8                 not run           1 (sample 15)
==========================  ================  ================  ================

The runs were ``signoff sim signoff/adc.toml integrator1_offset --corner
slow_cold --samples 0`` (resize alone) and ``--samples 20`` (resize and
wires), in scratch clones on 2026-12-27. The offset without mismatch moved by
0.0035 mV at most, within the 0.02 mV that the offset rows' tolerance allows
for a deck change. The new samples are new draws, so their narrower spread
says nothing about the resize, and the stretch row is still missed (0.353 mV
against 0.3 mV).

========================  ==================  ==================  ==================
settle_ns, x1_step_v      Before              Resize alone        Resize and wires
========================  ==================  ==================  ==================
typical                   102.52, 0.52193     102.53, 0.52276     102.59, 0.52612
slow_cold                 106.50, 0.55541     106.38, 0.55618     106.18, 0.57343
slow_hot                  115.32, 0.54418     115.35, 0.54471     115.29, 0.55913
fast_cold                 92.16, 0.50826      92.20, 0.50869      92.63, 0.51322
========================  ==================  ==================  ==================

These are ``signoff sim signoff/adc.toml integrator1_settling --corner
typical,slow_cold,slow_hot,fast_cold`` in a clone of the committed project,
of the resize alone and of the scratch clone (2026-12-27). The resize moved
the settling by 0.12 ns and the step by 0.8 mV at most. The wires moved the
step by up to 17 mV more, since the bench's integrator2 load now carries
150 fF on each Cs2 plate.

Switch rows at every corner
---------------------------

``bootstrap_resistance`` and ``sampling_linearity`` now hold at every corner.
At ngspice's default reltol and a 0.05 ns step cap the bench took 1.9
CPU-minutes a corner, so four corners would have cost 7.6. The tolerances,
set before any comparison, were the resistances within 1%, the sampling
linearity within 0.2 dB and max_terminal_v within 5 mV.

The first comparison showed that the committed deck's linearity was the
solver's. At slow_cold a 0.1 ns cap read 86.4 dB and a 0.2 ns cap 82.0 dB
against 95.3 dB, while reltol 1e-5 read 106.9 to 108.4 dB at caps from 0.05
to 1 ns. At typical, slow_cold and fast_cold the committed deck read a largest
deviation of 10 to 31 uV where the reference reads 2.3 to 8.4 uV. The new deck is therefore
judged against a tighter reference, reltol 1e-7 with a 0.1 ns cap, at typical
and fast_cold, where the committed deck was furthest off. A deck at reltol
1e-5 with a 0.5 ns cap held the resistances within 0.1% but read 102.3 dB at
typical against 106.8 dB, so it was not kept. The bench now runs at reltol
1e-6 with a 0.2 ns cap.

Each cell gives the committed deck, the new deck and, at typical and
fast_cold, the reference.

===================  ==========================  ===================  ===================  ==========================
Figure               typical                     slow_cold            slow_hot             fast_cold
===================  ==========================  ===================  ===================  ==========================
bootstrap, ohm       249.25, 250.24, 250.24      313.31, 312.30       402.77, 401.67       183.70, 183.15, 183.15
boosted, ohm         524.82, 522.41, 522.39      1328.5, 1319.9       1264.0, 1268.9       281.43, 280.08, 280.07
max_terminal_v, V    1.8741, 1.8753, 1.8753      1.6887, 1.6895       1.6968, 1.6959       2.0298, 2.0321, 2.0320
linearity, dB        89.39, 106.71, 106.82       95.29, 108.43        110.00, 110.53       85.85, 97.09, 97.04
sampling_inl_uv      20.35, 2.77, 2.74           10.32, 2.27          1.90, 1.79           30.60, 8.39, 8.43
===================  ==========================  ===================  ===================  ==========================

Every figure of the new deck is within its tolerance of the reference: the
resistances within 0.003%, max_terminal_v within 0.1 mV and the linearity
within 0.11 dB. Every other figure that the bench prints stayed within
0.0001 ns in timing and 0.18 mV in the turn-off kicks. Against the committed
deck the resistances moved by 0.9% at most (the boosted switch at slow_cold),
max_terminal_v by 2.3 mV and the linearity by +0.5 to +17.3 dB. The turn-off
kicks on b rose by up to 93 mV (fast_cold, 1.2 V), so the committed deck's
step had also clipped their peaks. At slow_cold b now reads 0.49 V at 0.6 V and
0.81 V at 1.2 V, against the 0.47 V and 0.80 V given for the turn-off
disturbance above. The runs were ``signoff sim signoff/adc.toml switch_resistance
--corner NAME`` (committed and new deck) and ``ngspice -b`` on the deck that
it wrote with the tolerance changed (reference), in the scratch clone,
2026-12-27.

The new deck took 46.4, 47.1, 41.6 and 47.5 s of CPU at typical, slow_cold,
slow_hot and fast_cold, 3.0 CPU-minutes in all (``ngspice -b`` on the decks
that ``signoff sim`` wrote, one after another beside the other simulations of
the machine, 2026-12-27), against 1.9 CPU-minutes for the committed deck at
slow_cold alone in the clean-clone run of 98e0a7d. The four corners add
1.1 CPU-minutes to a whole sign-off.

Clock rows of the second phase
------------------------------

``clock_phases`` printed gap21_ns and lead2_ns with no row on them. The rows
``clock_gap_return`` (1 to 8 ns) and ``clock_early_lead_phase2`` (at least
0.5 ns) now judge them, beside ``clock_gap`` and ``clock_early_lead``, in
``signoff/adc.toml`` and ``crossings/crossings.toml``. Their figures follow
with the wire loads below.

Wire loads of the schematic blocks
----------------------------------

The schematic blocks carried wire estimates of 10 to 60 fF (integrator2) or
none (comparator, clock generator, bias), and the nets between blocks 20 to
50 fF, while the extraction of the first integrator gives 140 to 253 fF to
vss on its plates and outputs. Every net of each schematic block now carries
an estimate scaled from that extraction, written as ``cw_`` lines with one
comment on the basis in each file. The basis is the capacitance of
``build/layout/integrator1.extracted.spice`` to vss, vdd, the references and
the bias lines, which are quiet. A net's coupling to its own pair, to the
plates of its own MIM units and to switching nets is left out, as in the
figures to vss of the layout notes.

+------------------+------------------------------------------------------------+
| Block            | Basis                                                      |
+==================+============================================================+
| integrator2      | the net with the same job in integrator1, since the second |
|                  | integrator has the same switches, DAC and CMFB and its     |
|                  | tracks would run the same width                            |
+------------------+------------------------------------------------------------+
| comparator,      | 1.6 fF for every device terminal on the net, the ratio of  |
| clock_generator  | integrator1's DAC and switch-driver nets (420 fF over 260  |
|                  | terminals)                                                 |
+------------------+------------------------------------------------------------+
| bias             | 0.25 fF for every um of device width on the net, the ratio |
|                  | of the first OTA's inner nets (260 fF over 1040 um)        |
+------------------+------------------------------------------------------------+
| modulator        | one track across integrator1's width for every block the   |
|                  | net reaches, at integrator1's own figure for that kind of  |
|                  | track: 190 fF for a shielded analog pair (g, s, ci), 92 fF |
|                  | for a phase line (mean of ph1, ph1e, ph2), and the same    |
|                  | net for y, yb, ready and the bias lines                    |
+------------------+------------------------------------------------------------+

The estimates removed and added, in fF (p and n sides alike):

===========  ===============================  =========  =====
Block        Net                              Removed    Added
===========  ===============================  =========  =====
integrator2  s_p, s_n                         20         195
integrator2  inp, inn (Cs2 on X1)             20         150
integrator2  cd_p, cd_n                       10         150
integrator2  ci_p, ci_n                       10         190
integrator2  g_p, g_n                         10         190
integrator2  outp, outn                       60         265
integrator2  cmfb                             none       150
integrator2  selp, seln                       none       40
integrator2  ph1b_ref                         none       65
integrator2  ph1, ph1e, ph2, ph2b, ph2e       none       75, 20, 115, 35, 90
integrator2  y, yb                            none       20
integrator2  vbn, vbp, vbnc, vbpc             none       145, 95, 60, 60
comparator   outl, outr, q, qn                none       11
comparator   fall_l, fall_r                   none       10
comparator   clk, y, yb, separated_n          none       8
comparator   set_n, reset_n, delay1 to 4      none       6
comparator   tail, left, right                none       5
comparator   stacks, ready                    none       3
comparator   inp, inn                         none       2
clock        clkb, m1, m4, k1, k4             none       10
clock        n1, n2                           none       8
clock        other inner nets, ph1, ph1e,     none       6
             ph2, ph2e
clock        clk, n1s, n2s, ph1b, ph1eb,      none       3
             ph2b, ph2eb
bias         vbp, vbpc                        none       29, 15
bias         pref, nnc, nn1                   none       12
bias         vbn, vbnc, ibias, nn2            none       7, 6, 4, 3
modulator    x1p, x1n, x2p, x2n               30         190
modulator    y, yb                            20         35
modulator    ready                            20         65
modulator    ph1, ph1b, ph1e, ph2             50         185
modulator    ph2b, ph2e                       50         90
modulator    ph1eb, ph2eb                     20         none (no block uses them)
modulator    vbn, vbp, vbnc, vbpc             20         285, 190, 120, 120
modulator    y_buf, bit_out                   none       6, 3
===========  ===============================  =========  =====

The inner nets of the reference DAC, the boosted switches and the CMFB inside
integrator2 have no estimate. Those subcircuits are also drawn inside
integrator1, whose LVS reads the same cell files and refuses ideal
capacitors there, and integrator2 cannot reach their inner nets from its own
file. Their nets in integrator1 carry 2 to 50 fF to vss.

``clock_phases`` loads each phase with its estimated switch gates as before
plus the wiring above: integrator1's extracted share to the quiet nets,
integrator2's and the comparator's estimates and the run between blocks
(ph1 and ph2 525 fF, ph1e 445 fF, ph1b 325 fF, ph2e 330 fF, ph2b 225 fF,
ph1eb and ph2eb 50 fF, against 50 to 150 fF).

The rows that these blocks feed, before and after, each ``old, new``, from
``signoff sim signoff/adc.toml clock_phases comparator_resolve ota_stability
ota_headroom integrator1_settling --corner typical,slow_cold,slow_hot,fast_cold``
in a clone of the committed project (before) and in the scratch clone with
the resized CMFB gates and the wire loads (after), 2026-12-27:

==================================  ================  ================  ================  ================
Figure                              typical           slow_cold         slow_hot          fast_cold
==================================  ================  ================  ================  ================
resolve_1mv_ns, ns                  1.5466, 4.0056    2.4121, 6.3435    2.1988, 5.606     1.1406, 2.9625
gap12_ns (clock_gap)                1.6891, 2.9583    2.4045, 4.2993    2.4601, 4.2772    1.2357, 2.1399
gap21_ns (clock_gap_return)         1.6913, 3.0589    2.4067, 4.447     2.4617, 4.403     1.2362, 2.2202
lead1_ns (clock_early_lead)         1.1385, 1.8026    1.5642, 2.5456    1.7179, 2.7119    0.8297, 1.2918
lead2_ns (clock_early_lead_phase2)  1.1404, 1.8775    1.5642, 2.6365    1.7168, 2.8187    0.8287, 1.3521
ota1_dm_pm_deg                      91.442, 91.436    101.89, 101.86    99.721, 99.697    87.946, 87.945
ota1_cm_pm_deg                      92.61, 90.941     88.68, 89.933     92.217, 92.668    89.505, 89.02
ota2_dm_pm_deg                      85.846, 85.852    89.827, 89.819    89.333, 89.327    84.259, 84.275
ota2_cm_pm_deg                      101.5, 100.55     92.734, 94.103    96.53, 97.102     101.44, 101.83
ota1_headroom_mv                    98.387, 98.387    86.066, 86.066    110.38, 110.38    95.249, 95.249
ota2_headroom_mv                    98.388, 98.388    85.985, 85.985    110.43, 110.43    95.33, 95.33
settle_ns                           102.52, 102.59    106.5, 106.18     115.32, 115.29    92.159, 92.626
x1_step_v                           0.52193, 0.52612  0.55541, 0.57343  0.54418, 0.55913  0.50826, 0.51322
==================================  ================  ================  ================  ================

Every row is met at every corner. The comparator resolves 1 mV in 2.6 times
the time it took, 6.34 ns at slow_cold against 10 ns, since its latch and
detector nodes now carry 5 to 11 fF each. The clock gaps grew by 73 to 85% and
the leads by 56 to 69%, because each phase edge is slower and the feedback senses the loaded
phase. The largest gap, 4.45 ns, keeps 3.5 ns from its 8 ns bound, and the
smallest lead is 1.29 ns against 0.5 ns. The phase margins moved by 1.7 degrees
at most and the headroom not at all, as that bench is a DC one. The settling
bench carries integrator2 as its load, and its step grew by up to 18 mV
(slow_cold) with the settling time within 0.5 ns.

``signoff sim signoff/adc.toml comparator_offset --corner slow_cold --samples
20`` in the scratch clone (2026-12-27) read -20.32 to +15.37 mV over the 20
samples (mean +1.57 mV, standard deviation 9.41 mV, the worst sample 16
again), against -20.63 to +15.26 mV, +1.6 mV and 9.5 mV above. The
hysteresis stayed within 0.02 mV.

``signoff sim signoff/adc.toml modulator_dc --corner slow_cold --at x=0.6
-j 1`` and the same with x=-0.6 in the scratch clone (2026-12-27, 6.9 and
5.7 CPU-minutes) read these figures, against the 5 ns runs of the clean clone
of 98e0a7d in the table of the modulator benches' step:

=============================  ============  ============  ============  ============
Figure                         x = +0.6      x = +0.6      x = -0.6      x = -0.6
                               before        now           before        now
=============================  ============  ============  ============  ============
ones of 192                    154           154           38            38
density_error                  +0.0021       +0.0021       -0.0021       -0.0021
supply current, uA             290.90        295.29        290.90        295.29
ota2_input_cm_min_v, V         0.8904        0.8928        0.8904        0.8928
ref_overlap_ns                 0             0             0             0
=============================  ============  ============  ============  ============

The supply current rose by 4.4 uA, the charge of about 1.3 pF of added
wiring swung over 1.62 V once a clock. The modulator was not rerun at x = 0
or at the other corners.

Crossing of fast transistors, 1.98 V and 110 C
----------------------------------------------

``crossings/crossings.toml`` now holds a fifth corner, fast_hot_high_supply
(ff, 1.98 V, 110 C, low passives), where the boosted and floating nodes leak
most. ``make crossings`` cannot run one corner alone, since ``signoff run``
takes no corner, and the whole page was cheap enough to rerun. ``make
crossings JOBS=1`` in the scratch clone (2026-12-27) took 17.8 CPU-minutes for
five corners, and the spec check read 16 of 17 items passed in 1076 s. The
only miss was ``cd2_short_resistance`` at slow_cold_low_passives (11598 ohm
at 1/2 um, the same transistors as slow_cold), which the resize to 2/4 um
closed (below). A run of the new corner alone (``signoff sim
crossings/crossings.toml`` with its seven benches and ``--corner
fast_hot_high_supply``) took 3.4 CPU-minutes.

At the new corner every row is met. The bootstrapped switch reads 248 ohm,
the boosted switch 375 ohm, the held overdrive 1.72 to 1.74 V, and the
sampling linearity 89.3 dB (a largest deviation of 20.6 uV), the lowest of
any corner or crossing. ``max_terminal_v`` reads 2.02 V, against 2.03 V at
fast_cold. Start-up takes 3 clocks and VREFP draws 0.236 uA at most before
the supply, the same as at fast_hot_low_supply.

The new rows and the wire loads also moved the other crossings. The clock
gaps now lie between 2.14 and 4.45 ns and the comparator resolves within
6.34 ns at every crossing. ``sampling_linearity`` at the earlier crossings
reads 97.1 to 109.3 dB against 87.5 to 95.0 dB before, as the committed deck's
solver error is gone.

Device voltages after the wire loads
------------------------------------

With the wire loads of the schematic blocks in place, ``signoff sim
signoff/adc.toml modulator_dc --corner fast_cold --at x=0.6 -j 1`` on main
(c4dfb5e, 2026-12-27) read 0.461 V over vdd, against 1.387 V in the same run
before the loads. The largest pairs are now spread over four causes, each
0.2 to 0.46 V over vdd:

=============================================  ========  ========  ==============================
Device                                         Pair      Voltage   Cause
=============================================  ========  ========  ==============================
``xint2.xcmfb.XMTnn2``, ``XMTpn2``             d-g       2.441 V   first clock after the DC start
``xclock.XMP_n2a``                             d-g       2.359 V   trapezoidal stack node ``n2s``
``xint2.xdac.XMN_sn1``, ``XMP_sn1``            d-g       2.317 V   y and yb edges at the selects
``xcomp.XMqnna``                               d-s       2.135 V   NAND stack kick
``XMP_b1`` (output buffer)                     g-s       2.064 V   y edge at the buffer
=============================================  ========  ========  ==============================

The largest pair inside the extracted first integrator is 2.149 V (drain to
source). The rows stay open in ``signoff/pending``. Three attempts are
recorded: gear integration (it removes the ``n2s`` excursion and leaves the
logic kicks, at 1.6 times the time), ``xmu`` of 0.4, 0.2 and 0.05 (it holds
``n2s`` only), and the wire loads (from 1.39 to 0.46 V at fast_cold). What is
left needs the logic edges slowed where they kick a stack or an output, the
first clock of the DC start put in order, and the floating stack node given
a defined charge, in blocks that are still schematics.

After the Cd2 plate short was resized, ``make crossings JOBS=6`` on a clean
clone of 8eda0dc (2026-12-28) met all 17 items at every crossing, the short
at 8834 ohm at most (``doc/crossings.rst``).

Cost of the whole run
---------------------

``bash .ci/run`` on a clean clone of c4dfb5e (8 cores, empty HOME,
2026-12-27) was green and took 48 min 2 s, and ``make cpu-table`` summed
292.5 CPU-minutes of simulation. The adc configuration ended SIGNOFF OPEN on
its three listed rows (``device_voltage``, ``device_voltage_startup`` and
``ota1_cm_ring``), and integrator1 on its settling rows, which wait for the
drawn neighbours.

The machine ran slower that night than in the clean-clone run of 98e0a7d
(155.2 CPU-minutes). A ``comparator_offset`` sample of the committed deck of
98e0a7d, whose cost nothing here changed, took 42 s alone against 25 s under
eight-way load in that run. The changes were therefore timed side by side
with the decks of 98e0a7d, eight runs at once (``signoff sim`` in the clean
clones of both commits, 2026-12-28):

=====================================  ==========  ==========  =====
Run                                    98e0a7d     c4dfb5e     Ratio
=====================================  ==========  ==========  =====
``integrator1_offset``, slow_cold      164 s       334 s       2.04
``integrator1_gain``, slow_hot         123 s       287 s       2.33
``modulator_startup``, typical         165 s       209 s       1.27
``modulator_dc``, typical, x = +0.6    669 s       824 s       1.23
=====================================  ==========  ==========  =====

Scaled by these ratios, the table of 98e0a7d comes to about 216
CPU-minutes, so these changes add about 60 against the 20 they were given,
and the run is over the 200 of the plan. The second integrator in the block
decks is the largest share (about 36 of the 60), then the wire loads and the
late-phase gate in the modulator runs (about 20). Both ``ci-time`` and
``simulation-budget`` stand in ``signoff/pending``.

The offset deck's share was split in three plain ngspice runs of the run
folder that ``signoff sim signoff/adc.toml integrator1_offset --corner
slow_cold --samples 0`` writes, side by side (2026-12-28):

==========================================  ========  ==========  ==========
Deck                                        Run time  Points      Iterations
==========================================  ========  ==========  ==========
98e0a7d (ideal drive, X1 unloaded)          105.8 s   26999       117502
c4dfb5e without the second integrator       116.7 s   29226       129767
c4dfb5e as committed                        184.6 s   31617       145442
==========================================  ========  ==========  ==========

The output stage and the wire estimates cost about 10%, and the second
integrator about 60% more, mostly in the evaluation of its devices rather
than in more time points. Without the second integrator the common mode's
swing still read 30.6% (31.1% with it), so the miss of ``ota1_cm_ring`` does
not come from the new load.

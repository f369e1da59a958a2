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

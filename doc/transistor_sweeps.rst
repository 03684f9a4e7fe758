================================================
escdrv whole-circuit sweeps and transistor plots
================================================

1 Runs
======

escdrv holds its LC tank at 1.2 Vpp differential for coil Q 5 to 100 with a digital loop that
steps a 7-bit exponential current DAC. Every figure on this page comes from transistor
simulation of the schematic of each block, with the DAC unit array extracted from its layout
(the merged extraction that signoff checks against the schematic) and the logic running in
d_cosim. The sweeps are nominal, without mismatch.

The sweeps run the top bench. It trims the window at 27 C and 1.8 V, finds the start code at the
run's own temperature and simulates three loop updates from that code, started clean. Below Q 20
the start lies two codes above the estimated lock and falls, and from Q 20 up it lies below lock
and climbs. The nine runs were made by ``make -j 2 -k sweeps`` on 20 December 2026 at commit
9cabcfb, two at a time because dac and startup runs shared the machine.
Each run is one ``signoff sim signoff/escdrv.toml top --corner tt --at q=Q --at temp=T -j 1``
command timed by GNU time. ``scripts/sweep_table.py`` collected the bench's printed figures at
commit cf397af, when ``make sweeps`` found every run in place. signoff's own verdict on these
runs is ignored, because it judges the supply_current row, which the specification sets at
Q 100, at every Q.

The following was run: process tt at 1.8 V, Q 5, 10, 20, 50 and 100 at 27 C, and Q 5 and 100 at
-40 C and 125 C. The following was not run: Q 10, 20 and 50 at -40 C and 125 C, the slow and
fast corners (CI runs them at Q 5 and 100, section 3 of the escdrv README), other supplies,
mismatch, a full lock from code 127, and more than three updates.

2 Temperature of the runs
=========================

The decks and logs in the run folders of the four runs at -40 C and 125 C were read after the
runs. The trim decks (``trim_detector.sp`` and ``trim_window.sp``) set ``.param vdd=1.8``,
``.temp 27`` and ``option temp=27`` after the corner's header, and ngspice reports
``TEMP = 27`` in their logs. The corner's detector and window decks, the calibration and the
regulation run take ``.temp -40.0`` or ``.temp 125.0`` from the header, and ngspice reports that
temperature in each of their logs. Note that the bench writes both of its trim window decks
under one name, so a run folder holds the second of them. Every run chose trim code 15 with a
window of 9.100 % and a centre error of -0.075 %, so the trim is the same at every temperature.

3 Results
=========

The table below gives the figures of every run. The held amplitude error is the signed
deviation from 1.2 Vpp of the worst update that held its code (limit 8 %), and the window
margin is the window from the trim less the largest amplitude step between adjacent codes
(limit above 0). The supply current is averaged over the last update period, and its limit of
300 uA applies at Q 100 only. The CPU time is that of the whole signoff command, which includes
a few seconds of signoff's own netlisting and the array's extraction and LVS.

.. list-table::
   :header-rows: 1

   * - Q
     - temperature (C)
     - trim code
     - start code
     - code sequence
     - held updates of 3
     - held amplitude error (%)
     - window margin (%)
     - supply current (uA)
     - CPU (s)
   * - 5
     - 27
     - 15
     - 124
     - 124 123 122
     - 1
     - 1.866
     - 5.714
     - 1550.7
     - 290
   * - 10
     - 27
     - 15
     - 107
     - 107 106 105
     - 1
     - 1.968
     - 4.982
     - 793.2
     - 365
   * - 20
     - 27
     - 15
     - 86
     - 86 87 88
     - 1
     - -2.054
     - 3.890
     - 420.9
     - 348
   * - 50
     - 27
     - 15
     - 66
     - 66 67
     - 2
     - -3.839
     - 2.899
     - 210.6
     - 385
   * - 100
     - 27
     - 15
     - 50
     - 50 51 52
     - 1
     - -0.396
     - 2.642
     - 144.1
     - 415
   * - 5
     - -40
     - 15
     - 124
     - 124 123 122
     - 1
     - 2.412
     - 5.689
     - 1543.5
     - 399
   * - 100
     - -40
     - 15
     - 50
     - 50 51
     - 2
     - -4.283
     - 2.781
     - 140.4
     - 480
   * - 5
     - 125
     - 15
     - 125
     - 125 124 123
     - 1
     - 2.401
     - 6.197
     - 1622.7
     - 201
   * - 100
     - 125
     - 15
     - 51
     - 51 52 53
     - 1
     - -1.109
     - 2.460
     - 150.9
     - 380

Every run finished, and none failed or hunted. Each code sequence moves in one direction only,
and every run ends on a code that held. The codes held at the end rise with temperature, from
51 to 53 at Q 100 and from 122 to 123 at Q 5. At Q 20 and at Q 100 (27 C and 125 C) the loop
climbs two codes, so its start lay two codes below lock, as the bench's start margin of 4 %
intends where its estimate is good. In seven runs only the third update held, so these runs
do not show that the code holds beyond it. The largest held error is -4.283 % at Q 100 and
-40 C (code 51 at 1.1486 Vpp, near the window's lower edge), and the smallest window margin
is 2.460 % at Q 100 and 125 C.

The nine runs took 3263 s of CPU time in all (54.4 min), from 201 s at Q 5 and 125 C to 480 s at
Q 100 and -40 C. The runs at -40 C took 16 % (Q 100) and 38 % (Q 5) more than
those at 27 C.

4 Loop model at the same points
===============================

The loop model was run by ``make model-lock`` on 20 December 2026 at commit 1dfe2eb: the model bench at tt and 27 C, -40 C and 125 C, each taking its
parameters from its own block simulations. The model locks from code 127 (falling) and from
code 16 (climbing) at each Q; the table gives the model's run in the direction of the
transistor run, its held code and its error after the same trim. The transistor runs start
near lock and cover three updates, so their held code is where three updates end, not a
settled lock.

.. list-table::
   :header-rows: 1

   * - Q
     - temperature (C)
     - transistors, code sequence
     - transistors, held amplitude error (%)
     - direction
     - loop model, held code
     - loop model, amplitude error (%)
   * - 5
     - 27
     - 124 123 122
     - 1.866
     - falling
     - 121
     - +1.21
   * - 10
     - 27
     - 107 106 105
     - 1.968
     - falling
     - 104
     - -0.69
   * - 20
     - 27
     - 86 87 88
     - -2.054
     - climbing
     - 88
     - -1.21
   * - 50
     - 27
     - 66 67
     - -3.839
     - climbing
     - 67
     - -2.57
   * - 100
     - 27
     - 50 51 52
     - -0.396
     - climbing
     - 51
     - -5.25
   * - 5
     - -40
     - 124 123 122
     - 2.412
     - falling
     - 121
     - +1.67
   * - 100
     - -40
     - 50 51
     - -4.283
     - climbing
     - 51
     - -3.12
   * - 5
     - 125
     - 125 124 123
     - 2.401
     - falling
     - 122
     - +2.34
   * - 100
     - 125
     - 51 52 53
     - -1.109
     - climbing
     - 53
     - -0.84

The model holds the same code as the transistors at Q 20 and 50 and at Q 100 at -40 and
125 C, and one code lower at Q 5 and 10. Falling at Q 5, the transistors' code 122 held 1.222 Vpp at 27 C where
the model's code 121 holds 1.215 Vpp, so the model puts the amplitude of a code near Q 5 about
3 % high, against 0.6 to 1.8 % at the fixed code of its agreement runs at Q 20 (the CI run at
the same commit, every corner and temperature). Climbing at
Q 100, both end at the window's lower edge: the transistors were below it at code 51 and
climbed to 52, and the model holds 51 at 1.137 Vpp, just inside the edge.

5 Supply current
================

The supply current falls with Q, because the drivers' current limit follows the tank's loss.
It is 144.1 uA at Q 100 and 27 C, against the limit of 300 uA, and 150.9 uA at 125 C. The plot
below is drawn by ``scripts/plot_supply.py`` from the sweep runs of section 3.

.. figure:: supply_current_tt.png

   Regulated supply current against coil Q at tt, nominal, from the schematic with the
   extracted DAC array.

6 DAC steps
===========

The dac bench sweeps the code from 16 to 127 into both driver input diodes and writes the
currents ITA and ITB against code to ``dac_codes.dat`` in each run folder.
``scripts/plot_dac_steps.py`` draws the step from each code to the next, nominal and as the
envelope (smallest and largest at each code, over both outputs) of 30 mismatch samples with
fixed seeds. The runs were made by ``make plots`` on 20 December 2026 at commit cf397af, which
took 16.3 CPU minutes in all with the startup runs of section 7. The table below gives the
extreme steps.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal smallest (%)
     - nominal largest (%)
     - 30 samples, smallest (%)
     - 30 samples, largest (%)
   * - tt
     - 2.949
     - 6.250
     - 2.201
     - 6.431
   * - slow
     - 2.911
     - 6.250
     - 2.039
     - 6.482
   * - fast
     - 2.878
     - 6.254
     - 2.201
     - 6.397

Every sample meets the limits of 1.5 % and 8 %. The largest steps are the first of each segment
(codes 17, 33, 49 and so on), nominally 6.25 %. The smallest are the steps into the first code
of a segment (32, 48, 64 and so on), and with mismatch the step into code 32 falls lowest (2.039
% at slow), because the lowest segments have the fewest units. Nominally the step into code 96
misses the project row dac_nominal_min (3.0 %) at tt and slow, and the steps into codes 32, 64
and 96 miss it at fast.

.. figure:: dac_steps.png

   DAC steps against code at tt, slow and fast, nominal and the envelope of 30 mismatch
   samples, from the schematic with the extracted DAC array.

7 Start-up
==========

The startup bench enables the core at 1 us with code 127 and seeded tank noise. The plot below
is drawn by ``scripts/plot_startup.py`` from the bench's own ``startup.dat`` of its runs at tt
and Q 5 and 100, nominal, from the same ``make plots`` run as section 6. The tank difference
passes 200 mVpp 6.748 us after EN at Q 5 and 3.917 us after it at Q 100, against the limit of
10 us. At Q 100 it grows to about 4 Vpp within the record, because the loop makes no update in
the first 12 us and code 127 lies far above the lock code at that Q.

.. figure:: startup_tt.png

   Differential tank voltage after EN at tt, Q 5 and Q 100, with the 200 mVpp level and the
   10 us limit, from the schematic with the extracted DAC array.

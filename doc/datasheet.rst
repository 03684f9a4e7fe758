================================================
escdrv coil excitation driver, SKY130, datasheet
================================================

1 Description
=============

escdrv drives the excitation coil of an automotive inductive position sensor. It holds an
off-chip LC tank (10 uH with 158 pF, 4.0 MHz) at 1.2 Vpp differential for coil Q from 5 to
100, on SKY130 from 1.62 to 1.98 V and from -40 to 125 C. Two cross-coupled, current-limited
Gm drivers make the tank's negative resistance. A digital loop compares the rectified tank
amplitude with a trimmed window and steps the drivers' current limit through a 7-bit
piecewise-linear exponential current DAC: eight segments of sixteen codes, with the step
doubling from one segment to the next, so every step above code 16 is 3.2 % to 6.25 % of the
current at any Q. The driver follows "LC Oscillator Driver for Safety Critical Applications"
(sections 2 to 6) and the amplitude loop "An Inductive Position Sensor ASIC" (section 3.3).

The IP contains the analog core (bias, DAC and its drawn unit array, two Gm drivers, the
mid-supply reference buffer, the rectifier and the window comparator) and the regulation
logic ``escdrv_ctrl`` in synthesisable SystemVerilog. CLK, the window reference VWREF and the
1 uA bias current IREF come from the host chip.

2 Block diagram
===============

::

     IREF 1 uA                          VWREF 0.3 V     TRIM<4:0>
        |                                    |              |
    [escdrv_bias]--bias currents-----+  [escdrv_wcmp: trim ladder, HI and LO comparators]--CMP_HI/LO--+
        |                            |           ^ VDET, VREF                                         |
    [escdrv_dac + escdrv_dac_array]  |  [escdrv_rect: switched full-wave rectifier, two RC sections]  |
        | ITA        | ITB   ^ D E F |           ^ LC1, LC2, VMID                                     v
    [escdrv_gmdrv A] [escdrv_gmdrv B] +--------------------------------------------- [escdrv_ctrl, RTL]
     LC1 in, LC2 out  LC2 in, LC1 out                                            synchronisers, FSM,
        |  LC1    LC2  |          [escdrv_refbuf: VDD/2 divider, Miller OTA]--VMID   segment decoder
        +---- tank ----+

3 Application circuit
=====================

The tank is the classical configuration of "LC Oscillator Driver for Safety Critical
Applications", section 2. The coil (10 uH and its series resistance Rs = 251.6 / Q ohm)
sits between LC1 and LC2, and one 316 pF capacitor goes from each pin to VSS, so the two in
series tune the coil to 4.0 MHz. The two capacitors to VSS are required: they close the tank's
common-mode loop through both drivers. With 158 pF across the coil instead, that loop has 45
to 54 deg of phase margin (section 7.4), but nothing else was run on that configuration, and
it is not supported. All characteristics below include 5 pF from each pin to VSS for pad, ESD
and board.

4 Pins
======

The table below lists the pins of the IP, the analog core and the logic together. CMP_HI,
CMP_LO, D, E and F connect the core to the logic inside the IP.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - pin
     - type
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IREF
     - current in
     - 1 uA bias current into the IP, kept on while EN is low
   * - EN
     - digital in
     - enables the drivers, the rectifier's switches and the loop. With EN low the bias
       and DAC gate lines stay on, and the rectifier's switches open, so the detector
       reads no amplitude
   * - CLK
     - digital in
     - 1 MHz loop clock; one update every 50 cycles
   * - RST_N
     - digital in
     - asynchronous reset of the logic, active low
   * - START<6:0>
     - digital in
     - start code, followed while EN or RST_N is low and loaded when the synchronised EN
       rises; 127 for the fastest start
   * - TRIM<4:0>
     - digital in
     - window centre trim, about 1 % of the target a step; set once at 27 C and 1.8 V
   * - VWREF
     - analog in
     - window reference voltage, 0.3 V
   * - LC1, LC2
     - analog in/out
     - tank pins; each is one driver's input and the other driver's output. Released with
       EN low and without supply, for pins between -1.0 and +1.0 V (section 7.6)
   * - CODE<6:0>
     - digital out
     - present DAC code, for test and monitoring

5 Operating conditions
======================

The characteristics of section 7 hold under the conditions below.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply voltage VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - ambient temperature
     - -40
     - 27
     - 125
     - C
   * - coil inductance
     -
     - 10
     -
     - uH
   * - tank capacitors, each pin to VSS
     -
     - 316
     -
     - pF
   * - coil Q at 4 MHz
     - 5
     -
     - 100
     -
   * - CLK frequency
     -
     - 1
     -
     - MHz
   * - IREF
     -
     - 1
     -
     - uA
   * - VWREF
     -
     - 0.3
     -
     - V

6 Coding table
==============

The logic decodes the code into the prescaler word D, the slice word E and the array word F.
With segment s = code[6:4] and b = code[3:0], the limit current is
I_M = I_U (1 + D) (F + 16 (E0 + E1 + 2 E2 + 4 E3)), with I_U = 0.252 uA at the drivers, as the
table below gives.

.. list-table::
   :header-rows: 1

   * - s
     - codes
     - D
     - E
     - F
     - units
     - driver slices
   * - 0
     - 0 to 15
     - 000
     - 0000
     - b
     - 0 to 15
     - 1
   * - 1
     - 16 to 31
     - 000
     - 0001
     - b
     - 16 to 31
     - 2
   * - 2
     - 32 to 47
     - 001
     - 0001
     - b
     - 32 to 62
     - 2
   * - 3
     - 48 to 63
     - 001
     - 0011
     - b << 1
     - 64 to 124
     - 3
   * - 4
     - 64 to 79
     - 011
     - 0011
     - b << 1
     - 128 to 248
     - 3
   * - 5
     - 80 to 95
     - 011
     - 0111
     - b << 2
     - 256 to 496
     - 5
   * - 6
     - 96 to 111
     - 111
     - 0111
     - b << 2
     - 512 to 992
     - 5
   * - 7
     - 112 to 127
     - 111
     - 1111
     - b << 3
     - 1024 to 1984
     - 9

7 Electrical characteristics
============================

Every figure below comes from the CI run of commit 6b8d583 on 21 December 2026 (``.ci/run``
on a clean clone with an empty HOME, ``signoff run`` of both configurations) unless its row
names another run. The plots come from the CI run at commit d2759aa, before the new output stage,
and a caption says so. The tag gives its source: model (the Python loop model in ``model/``, with
its parameters from block simulations at the same corner), schematic (every block as its
schematic with estimated wire loads, the DAC array extracted) or extracted (the DAC array
alone, from its layout). Typ is the tt corner (1.8 V, 27 C), and min and max are taken over
tt, slow (ss, 1.62 V, -40 C, high passives), hot (ss, 1.62 V, 125 C, high passives) and fast
(ff, 1.98 V, 125 C, low passives), over 30 fixed-seed mismatch samples where a row says so, and
over -40 and 125 C at each corner for the model's amplitude and the window drift. The model's
amplitude is not run at hot, whose two temperatures repeat slow's runs exactly. The loop model's detector noise is an estimate from .noise, because
ngspice has no periodic noise analysis.

7.1 Amplitude regulation
------------------------

The table below gives the regulated tank amplitude and the loop's figures.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 8 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source
   * - amplitude error after trim, worst
     - Q 5 to 100, from code 127 and from 16, -40 to 125 C
     -
     - 4.86 %
     - 4.86 %
     - 8 %
     - model
   * - amplitude error before trim (TRIM 16), worst
     - as above
     -
     - 4.86 %
     - 4.86 %
     - reported
     - model
   * - model against transistors, code near 1.2 Vpp
     - Q 20, 5 us from the same start
     - 0.76 %
     - 1.05 %
     - 1.90 %
     - 5 %
     - model, schematic
   * - code changes per 100 updates, steady state
     - seeded detector noise, 1000 updates
     - 0
     - 0.1
     - 0.1
     - 1
     - model
   * - held amplitude error, whole circuit, Q 5
     - falling from one code above the first code above the window, up to four updates
     - 2.66 %
     - 3.21 %
     - 3.97 %
     - 8 %
     - schematic
   * - held amplitude error, whole circuit, Q 100
     - climbing from below the window, up to four updates
     - 0.27 %
     - 1.19 %
     - 1.93 %
     - 8 %
     - schematic
   * - window width
     - from the 27 C trim, at the corner
     - 8.97 %
     - 8.98 %
     - 9.06 %
     -
     - schematic (model bench)
   * - trim code
     - 27 C, 1.8 V
     - 16
     - 16
     - 16
     - 0 to 31
     - schematic
   * - window centre against its trim point
     - -40 and 125 C at each corner
     - -0.33 %
     - +0.25, +0.10 %
     - +0.28 %
     - -1.0 to +1.0 % (project)
     - schematic
   * - window less largest amplitude step, whole circuit, Q 100
     - up to four updates near lock
     - 1.79 %
     - 3.04 %
     - 3.04 %
     - above 0
     - schematic
   * - window less largest amplitude step, whole circuit, Q 5
     - up to four updates near lock
     - 4.36 %
     - 4.91 %
     - 5.51 %
     - above 0
     - schematic
   * - window less largest amplitude step, model
     - every code that locks at Q 5 to 100
     - 1.23 %
     - 1.91 %
     - 2.21 %
     - above 0
     - model

The model's worst error, 4.86 % at tt and 125 C, is a loop that stops just inside an edge of
the window. The trim picks TRIM 16 at every corner, so the
errors before and after trim are the same in this run. The window centre stays within
0.33 % of its trim point over supply and temperature (window_drift bench).

7.2 Start-up and supply
-----------------------

The table below gives the start-up time and the supply current.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 8 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source
   * - EN to 200 mVpp differential, Q 5
     - START 127 driven 1 us before EN, tank noise
     - 0.85 us
     - 1.01 us
     - 2.02 us
     - 10 us
     - schematic
   * - EN to 200 mVpp differential, Q 100
     - START 127 driven 1 us before EN, tank noise
     - 0.56 us
     - 0.80 us
     - 1.41 us
     - 10 us
     - schematic
   * - EN to 200 mVpp differential, Q 5 and Q 100
     - crossed corners, ``make crossed`` before the new output stage
     - 1.45 us
     -
     - 2.63 us
     -
     - schematic
   * - tail current within 5 % after EN, Q 5 and Q 100
     - START 127 driven 1 us before EN
     - 0.004 us
     - 0.005 us
     - 0.36 us
     - 1.5 us (project)
     - schematic
   * - supply current, regulated, Q 100
     - tt, code 53
     -
     - 163.4 uA
     -
     - 300 uA
     - schematic
   * - supply current, regulated, Q 5 to 100
     - tt, ``make sweeps`` before the reference amplifier and the new output stage
     - 144.1 uA
     -
     - 1551 uA
     -
     - schematic
   * - lock time from code 127, Q 5 / 20 / 100
     - tt, ``make model-lock`` before the new output stage
     -
     - 0.35 / 1.95 / 3.80 ms
     -
     -
     - model

The startup bench drives START 127 through the logic from the start of its run and raises EN
1 us later, while the DAC's gate line may still be settling. The start-up rows hold for that
timing. A code loaded longer before EN was not run as a row.

.. figure:: startup_tt.png

   Start-up at tt, Q 5 and Q 100 (startup runs of the CI run at commit d2759aa, drawn by
   ``scripts/plot_startup.py``), schematic with the extracted DAC array.

.. figure:: supply_current_tt.png

   Regulated supply current against coil Q at tt (``make sweeps`` at commit 1dfe2eb, before
   the DAC's reference amplifier, which adds about 15 uA), schematic with the extracted DAC
   array.

7.3 DAC
-------

The table below gives the DAC's adjacent-code steps from code 16 to 127 and its leakage.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 8 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source
   * - smallest step, 30 samples
     - codes 17 to 127
     - 2.21 %
     - 2.41 %
     -
     - 1.5 % min
     - schematic
   * - largest step, 30 samples
     - codes 17 to 127
     -
     - 6.43 %
     - 6.47 %
     - 8 % max
     - schematic
   * - smallest step, nominal
     - codes 17 to 127
     - 3.19 %
     - 3.21 %
     - 3.22 %
     - 3.0 % min (project)
     - schematic
   * - largest step, nominal
     - codes 17 to 127
     -
     - 6.25 %
     - 6.25 %
     - 6.5 % max (project)
     - schematic
   * - leakage of an off unit
     - every group off, % of a unit
     -
     - 0.0004 %
     - 0.192 %
     - 1 %
     - schematic
   * - prescaler x2 ratio, sigma of 30 samples
     - array alone
     - 0.152 %
     - 0.188 %
     - 0.225 %
     - 0.3 % (project)
     - extracted

The DAC rows hold the extracted array inside the schematic of the rest. The smallest
nominal step lies at the prescaler changes (codes 32, 64 and 96), where the ideal step is
3.23 %.

.. figure:: dac_steps.png

   DAC steps against code at tt, slow, hot and fast, nominal and the envelope of 30 mismatch
   samples (dac runs of the CI run at commit d2759aa, drawn by ``scripts/plot_dac_steps.py``),
   schematic with the extracted DAC array.

7.4 Stability
-------------

The table below gives the phase margin of each feedback loop with its real load.

.. list-table::
   :header-rows: 1
   :widths: 44 12 8 8 8 8 12

   * - loop
     - conditions
     - min
     - typ
     - max
     - limit
     - source
   * - reference buffer, tank and detector load
     -
     - 55.9 deg
     - 59.8 deg
     - 64.6 deg
     - 50 deg
     - schematic
   * - DAC reference amplifier, VGP and its array
     - EN high and low, codes 16 and 127
     - 57.1 deg
     - 62.1 deg
     - 63.6 deg
     - 50 deg (project)
     - schematic
   * - tank common mode through both drivers
     - capacitors to VSS
     - 87.6 deg
     - 87.7 deg
     - 88.0 deg
     - 50 deg
     - schematic
   * - tank common mode, 158 pF across the coil
     - not supported
     - 45.4 deg
     - 48.1 deg
     - 53.9 deg
     - reported
     - schematic
   * - window comparator ladder servo
     -
     - 77.7 deg
     - 90.4 deg
     - 104.5 deg
     - 50 deg
     - schematic
   * - window comparator VREF buffer
     -
     - 68.0 deg
     - 74.3 deg
     - 82.0 deg
     - 50 deg
     - schematic
   * - VWREF to ladder current amplifier
     -
     - 70.6 deg
     - 70.6 deg
     - 73.0 deg
     - 50 deg
     - schematic

7.5 Detector and window comparator
----------------------------------

The table below gives the detector figures that the model bench takes from its block
simulations at each corner and temperature, and the window's width error from mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 10 10 14

   * - parameter
     - conditions
     - min
     - typ
     - max
     - source
   * - VDET - VREF gain
     - 1.0 to 1.4 Vpp
     - 0.1534 V/Vpp
     - 0.1576 V/Vpp
     - 0.1617 V/Vpp
     - schematic
   * - filter time constants
     - two RC sections
     - 1.09 us
     - 1.89, 1.41 us
     - 2.53 us
     - schematic
   * - output noise, 1 Hz to 100 MHz, estimate from .noise
     - rectifier at one polarity
     - 75 uV
     - 90 uV
     - 111 uV
     - schematic
   * - rectifier load across the tank
     - 1.2 Vpp
     - 0.54 uS
     - 0.60 uS
     - 0.70 uS
     - schematic
   * - window width error, 3 sigma of 30 samples
     -
     -
     - 0.66 %
     - 0.75 %
     - schematic

7.6 Tank pins and output stage
------------------------------

The table below gives the drivers' output stage and the tank pins with EN low and without
supply. "Unsupplied" is the core with VDD open (10 Mohm and 1 nF to VSS) or held at 0 V
through 1 kohm, with LC1 and LC2 swept at dc from -1.0 to +1.0 V, opposite and at the same
voltage (unsupplied bench). The dual bench couples a Q 20 tank on an unsupplied core with
k = 0.5 to a coil driven from the bench, and reads the dead pins' power.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 8 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source
   * - code held at Q 5
     - whole circuit, falling start
     - 120
     - 121
     - 123
     - 122 (project, pending at hot)
     - schematic
   * - limit at code 127, change with the pins at VMID +- 0.33 V
     - one driver
     - 1.77 %
     - 2.02 %
     - 4.49 %
     - 3 % (project, pending at hot)
     - schematic
   * - phase lag of the output current at 4 MHz
     - ITAIL 10 uA, near the Q 100 lock code
     - 10.06 deg
     - 12.6 deg
     - 16.2 deg
     - 10 deg (project, pending)
     - schematic
   * - limit over 2 ITAIL, change at a slice switch, 30 samples
     - codes 47-48, 79-80, 111-112
     -
     - 0.24 %
     - 0.39 %
     - 0.5 % (project)
     - schematic
   * - limit over B ITAIL
     - ITAIL 10 uA / 250 uA
     - 1.02 / 1.00
     - 1.08 / 1.03
     - 1.31 / 1.07
     -
     - schematic (gmdrv_char)
   * - pin current, unsupplied, pins within +-0.3 V
     - VDD open or at 0 V
     - 0.26 uA
     - 0.30 uA
     - 0.36 uA
     - 0.6 uA (project)
     - schematic
   * - pin current, unsupplied, pins within +-1.0 V
     - VDD open or at 0 V
     - 0.87 uA
     - 1.00 uA
     - 1.21 uA
     - 2 uA (project)
     - schematic
   * - resistance across the pins, EN low
     - powered, 4 MHz, pins at VDD / 2
     - 1.45 Mohm
     - 1.45 Mohm
     - 8.46 Mohm
     - 1 Mohm (project)
     - schematic
   * - load of an unsupplied core on a coupled tank, 1.2 Vpp
     - Q 20, k = 0.5, VDD open or at 0 V
     - 1.29 Mohm
     - 1.89 Mohm
     - 2.12 Mohm
     - 1 Mohm (project)
     - schematic
   * - load of an unsupplied core on a coupled tank, 4 Vpp
     - as above, 1 Gohm board leakage a pin
     - 1.04 Mohm
     - 1.65 Mohm
     - 1.91 Mohm
     - reported
     - schematic
   * - pin capacitance, EN low / EN high
     - tt, code 51, 4 MHz, a hand run of the unsupplied bench's powered core
     -
     - 0.66 / 3.48 pF
     -
     -
     - schematic

The pin capacitance with EN high includes the drivers' phase lag, read as capacitance. The
4 Vpp load depends on where the dead tank's common mode sits (failure note 71); with no dc
path for it, the run at fast read 0.65 Mohm. The limit over B ITAIL near lock is outside the
driver's 2 % budget (failure note 72); the loop model takes the driver's measured curve, so
no row sees it. A lost ground (VSS open, VDD supplied) was run once at tt: the core floats up
to 0.1 V below VDD and the pins draw 1.0 uA at +-1 V (doc/lost_ground.rst).

7.7 Logic
---------

The table below gives the figures of ``escdrv_ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - parameter
     - value
     - limit
     - source
   * - failures of the self-checking testbench
     - 0
     - 0
     - Icarus
   * - outputs unknown after reset
     - 0
     - 0
     - Icarus
   * - routing and antenna violations
     - 0
     - 0
     - OpenROAD, sky130hd
   * - worst slack, slow corner, 5 % derate
     - 0.671 ns
     - above 0
     - OpenROAD, sky130hd
   * - worst slack, fast corner, 5 % derate
     - 0.213 ns
     - above 0
     - OpenROAD, sky130hd
   * - standard cells, core area
     - 231 cells, 6350 um2
     -
     - OpenROAD, sky130hd

8 Amplitude loop and trim
=========================

The loop compares the rectified tank amplitude, VDET - VREF, with a window on its two
comparators. At every update, 50 CLK cycles apart, the code moves up by one below the window,
down by one above it, and holds inside it. CMP_HI, CMP_LO and EN pass two-flop synchronisers,
so each decision uses a sample two CLK cycles old, taken more than 45 us after the last code
change, when the tank and both filter sections have settled. The code saturates at 0 and 127.
With EN low or RST_N low the code follows START. The first update comes 53 CLK edges after
EN rises.

The loop can hold any code whose amplitude lies in the window. Coming down from code 127 it
stops near the upper edge, and climbing from below near the lower edge, so the regulated
amplitude spreads over the window's width, about 9 % of the target. The window must stay wider
than the largest amplitude step between adjacent codes, which is the DAC step enlarged by the
drivers' soft limit, or the loop alternates between two codes.

The window is trimmed once, at 27 C and 1.8 V, with EN high and the code held at 0 (START 0
with RST_N low), so that the drivers carry no current. A 1.2 Vpp, 4 MHz differential sine is
applied to LC1 and LC2 through 50 ohm, and TRIM is set to the code whose window centre lies
nearest the detector level. Both conditions matter. With EN low the rectifier's switches are
open and the detector reads no amplitude. At a high code the drivers add their current to the
source, the pins swing above 1.2 Vpp, and the trim sets the window high. The detector must
have settled when it is read (both filter sections within 0.2 % over 8 us), because a reading
taken 20 us after the filters start from zero lies up to 2.1 % low and shifts the whole window
by a TRIM code or two. That code is kept at every temperature, supply and Q. The trim centres
the window, not the regulated amplitude, because the loop may rest anywhere inside it.

The model locks from code 127 within 6 updates at Q 5, 38 at Q 20 and 75 at Q 100 at tt, as
the table below gives (``make model-lock``, at commit d2759aa, model).

.. include:: model_lock.rst

.. figure:: model_lock.png

   Lock from code 127 at Q 5, 20 and 100, tt and 27 C, model. Above about 1.4 Vpp the model
   extrapolates the drivers' curves beyond the 1.4 V of their sweep.

After the trim the held amplitude lies within the window at every Q and temperature, as the
plot below shows for tt; the loops that fall from code 127 rest high in the window and those
that climb from code 16 rest low.

.. figure:: model_amplitude_tt.png

   Held amplitude error against coil Q after the 27 C trim, at tt and -40, 27 and 125 C
   (``make model-lock``), model.

.. figure:: regulation_tt_q5.png

   The whole circuit at Q 5 and tt, from the start code 123 to code 122, which it holds
   (CI run at commit d2759aa, drawn by ``scripts/plot_demo.py``), schematic with the
   extracted DAC array.

9 Layout
========

The DAC unit array is the only drawn block. It is drawn by ``layout/escdrv_dac_array.py`` in
common centroid: each prescaler unit is two 4 um x 20 um NMOS in series on one gate, each
array unit a 2 um x 16 um low-Vt PMOS, with dummies on every edge and a substrate tap strip
beside every prescaler column. Every group's centroid lies on the array centre except those of
AF0 and BF0 (2.85 um off) and PFIX and P0 (2.70 um off). The other blocks are simulated from
their schematics with estimated wire loads.

The table below gives the layout figures of the CI run at commit 6b8d583.

.. list-table::
   :header-rows: 1

   * - item
     - figure
   * - DAC unit array size
     - 205.60 um x 229.24 um, 47132 um2
   * - DRC, KLayout and Magic decks of the kit
     - no violation (antenna rules not run)
   * - LVS of the array against its schematic
     - 534 devices and 31 ports match
   * - logic, routed on sky130hd
     - 231 standard cells in a core of 6350 um2, 0 routing and antenna violations

.. figure:: dac_array_layout.png

   DAC unit array, drawn by ``layout/escdrv_dac_array.py``.

10 Open items
=============

Three project rows of the output stage are not met and stand in ``signoff/pending``: the code
held at Q 5 at hot (123 against 122), the limit's change with the pin swing at hot (4.49 %
against 3 %) and the output current's lag near lock (10.06 to 16.2 deg against 10 deg).
Every other row of sections 7.1 to 7.7 is met at the four corners. The regulated supply
current at Q 5 to 100 (the plot of section 7.2), the lock times of section 8, the crossed
corners and the longer sweeps of ``make sweeps`` predate the new output stage and were not
run again.

The following is not covered here: a tank with its 158 pF across the coil (only its
common-mode loop was run), the live escdrv's loop with an unsupplied partner on a coupled
coil (the model's coupled tank is not built yet), and drawn layout of any block but the DAC
unit array.

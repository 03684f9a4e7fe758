======================
escdrv design failures
======================

Each entry gives what failed on the way to the first whole-circuit run, its cause and
the fix. Figures come from schematic simulations at tt unless an entry says otherwise.

1 DAC array unit headroom
=========================

The first array unit was a 2 um x 8 um ``pfet_01v8``. At 1 uA and -40 C its
source-gate voltage was 1.41 V (operating-point run of one unit), which leaves no
compliance at 1.62 V. The unit is now a ``pfet_01v8_lvt`` of the same size, with
1.02 V at the same point.

2 Prescaler length out of the model bins
========================================

A 25 um long ``nfet_01v8`` stopped ngspice with "could not find a valid modelname",
because the kit's bins end at 20 um. The prescaler units are 2 um x 20 um.

3 DAC steps low at the prescaler changes
========================================

The first sweep of codes 16 to 127 gave steps of 2.59 % at code 32 and 2.74 % at
codes 64 and 96, against 3.23 % from the coding table. The reference diode of the
array sat at its own gate voltage while the units sat at the driver input, so the
unit current ratio moved with the code through output conductance. Switch cascodes
on VCAS and a cascoded reference raised the three steps to 2.74, 2.94 and 2.95 %.
The rest comes from the reference cascode, which the diode connection keeps out of
saturation, and from the prescaler units' own drain voltages. It is still open and
leaves 1.2 % of the margin to the 1.5 % floor for mismatch.

4 Logic vector order in d_cosim
===============================

The first co-simulation read code 60 where START was 63 and never left reset,
because d_cosim takes the first node of a vector as its top bit. The wrapper's
vectors are now listed top bit first in ``benches/escdrv_logic.sp``.

5 No reset before the first clock edge in the logic testbench
=============================================================

The start-sequence testbench first held RST_N low from time zero. Icarus saw no
falling edge, so the asynchronous reset never ran and the code was unknown. The
testbench now drives RST_N from unknown to low, which is the edge a real power-up
gives.

6 Top bench started far above its amplitude
===========================================

The first whole-circuit runs forced LC1 - LC2 to the target peak with ``.ic``. The
operating point then drives that voltage through the coil resistance, and the tank
rang up to 7.3 Vpp at Q 100 and took 36 us to come down. A kick of delta rings up to
delta times sqrt(1 + Q^2), so the bench now divides the kick by that.

7 Loop start code off by one at Q 100
=====================================

The start code, two codes from lock, was estimated from (4/pi) I_M Rp with one factor
for every Q. At Q 100 the run started three codes low and never held within four
updates. The tt runs showed the transistor amplitude at 0.933 of the estimate at
Q 100 and 0.882 at Q 5, and the detector reading the distorted Q 5 waveform about
4 % high. The estimate now uses both factors. The detector's waveform dependence is
still open.

8 XSPICE parts triple the transient time points
===============================================

With any XSPICE part in a deck ngspice sets trtol to 1 ("Reducing trtol to 1 for
xspice 'A' devices"), and an explicit ``.option trtol`` does not override it. A
1.5 us slice of the whole circuit took 851 time points instead of 287. The top and
start-up benches set ``xtrtol=7``, which gives 269.

9 One analysis per co-simulated run
===================================

The start-up deck ran ``.noise`` and then the transient in one ngspice session. The
Icarus simulation behind d_cosim cannot be reused ("This VVP simulation has already
run"), so the transient ran with dead logic. The start-up bench is now a command that
runs the noise deck without the logic and the transient deck with it.

10 DAC leakage at the fast corner
=================================

At ff and 125 C the DAC delivers 7.0 uA at code 16 instead of 2.1 uA. The steps at
codes 17 to 31 fall to 1.0 to 1.2 % and the step at code 32 rises to 12.8 %. Regular-Vt
switch cascodes made it worse (a negative step), so the low-Vt version stays. The
source of the 5 uA is not found yet. It is open, and the dac rows stand in the
pending list.

11 Common-mode loop at code 127
===============================

The tank common-mode loop through both drivers has 75 deg of margin at the Q 100 lock
code but 10 deg at code 127 at tt and -5 deg at slow. At code 127 each driver has 5 mS,
and the common mode sees only the 5 pF pads and the wiring, so the loop crosses above
100 MHz where the mirror poles sit. It is open, and the row stands in the pending list.

12 DAC bench run time with the driver inputs
============================================

With both drivers enabled as the load, the 112-code DC sweep did not finish in
10 minutes. The drivers are now held off in that bench, which leaves their ITAIL
diodes as in operation, and one run takes 38 s, of which 27 s is netlist setup.

13 Gm driver first cut
======================

- The mirror ratio came out 7 % high, because the short lvt PMOS (L 0.5 um) is very
  sensitive to drain voltage. Low-voltage cascodes were added, with main and cascode
  devices at L 0.75 um.
- A PMOS cascode bias tied to VDD/2 did not track the PMOS threshold over corners. It
  now comes from a PMOS diode and a resistor.
- The limit was low at 248 uA, because the self-cascoded tail left saturation. The tail
  is now 80/2 with a top device four times wider, and the pair is 40/0.5.
- A series slice switch on the cascoded tail made ngspice take gmin steps at every DC
  point. The slices are now switched at the pair gates.
- Leakage of 1.7 uA into OUT with EN low at fast came from the lvt PMOS at 125 C.
  Pulling each group's PMOS cascode gate off reduced it to 0.87 uA.

14 Amplitude detector first cut
===============================

- VREF was disturbed by about 8 mV for tens of microseconds, because the comparator
  gates kicked back through 2 Mohm. A VREF buffer was added.
- The comparator delay was 1.3 us with a PMOS-loaded second stage, which moved the
  threshold by 1 % on the bench ramp. Resistor-loaded stages brought it to 0.15 us.
- The outputs chattered at the trip, because the output-stage mirror coupled the full
  swing into IBIAS. A resistor pull-down and first-stage cascodes fixed it.
- The ladder-current amplifier's input pair was near triode, so the ladder current rose
  0.95 % at 125 C. Wide low-Vt devices in weak inversion brought it to 0.17 %.
- KLU stalled the detector transient at 0.68 us, so the default solver stays.

15 Loop never held at Q 100
===========================

At Q 100 the loop climbed through codes 50 to 54 and never held, although code 52 gave
1.206 Vpp and code 53 1.27 Vpp. A run at code 53 showed the tank common mode 21 mV
below VMID while the rectifier's reference path followed VMID, so VDET - VREF read
0.181 V where the trim bench gives 0.191 V at 1.2 Vpp, and CMP_LO stayed high. The
reference path now takes the midpoint of LC1 and LC2 through two 1 Mohm resistors, as
the filtered mid-point of "LC Oscillator Driver for Safety Critical Applications",
section 6, so the common mode drops out of VDET - VREF. Why the weak drivers leave
the common mode 21 mV low is not found yet.

16 First update at Q 5 taken before the detector settled
========================================================

In the top run at Q 5 and tt the loop first stepped up, from 124 to 125, and then came
down to 122, where it held once before the run ended. The ``.ic`` kick leaves the tank
at 0.35 Vpp after 1 us, so at the first update, 13 us in, the detector and the ladder
servo had not settled. Holding the logic in reset until the detector settles would
give every simulated update to the regulation. It is open.

17 DAC leakage at the fast corner
=================================

At ff and 125 C an off group's drains floated to VDD, so every off low-Vt switch
cascode sat at a source-gate voltage of about zero. A leakage survey (single devices,
1.4 V across them) gave 164 nA a um for ``pfet_01v8_lvt`` at L 0.5 um, 20 nA at
L 1 um and 0.33 nA for ``pfet_01v8`` at L 0.5 um. Regular-Vt switch cascodes stop the
leakage but leave no headroom at slow, where their source-gate voltage reaches 1.13 V.
The cascodes are now low-Vt and always biased, and a low-Vt NMOS cuts each group from
its output. An off group's cascode drain is parked at VDD, so the off NMOS sees a
negative gate-source voltage equal to the output voltage. Code 16 now gives 2.07,
2.01 and 2.15 uA at tt, slow and fast, and an off unit leaks 0.078 % of a unit at fast
(dac bench, schematic array).

18 NAND leakage into the cascode bias
=====================================

A first cut of the cascode bias drew only one unit current. At fast, VCAS moved by
0.2 V inside a segment, because the two off PMOS of every on NAND, whose low level was
VCAS, leaked into that node. The switch gates no longer touch VCAS, and the bias now
draws four unit currents.

19 Nominal DAC steps at the prescaler changes
=============================================

The steps at codes 32, 64 and 96 stay below 3.23 %, and the project row
dac_nominal_min (3.0 %) is not met. Three designs were simulated (dac sweep, schematic
array, tt, slow and fast):

1. Regular-Vt switch cascodes with a cascode bias that follows the unit current:
   2.94 %, 1.86 % and 2.87 %. At slow VCAS was pinned near 0 V at D = 7.
2. Always-biased low-Vt cascodes in 0.5 um fingers, as in the reference cascode, an
   NMOS cut per group, and the same tracking bias (the design as built): 2.91 %, 2.94 %
   and 2.71 %.
3. A servo amplifier that forces a replica group's unit drains to the reference
   units' drain voltage: 3.05 %, 2.82 % and 3.16 % with a two-stage amplifier. The
   single-stage version could not pull VCAS below 0.44 V at slow. Every code of the DC
   sweep then needed gmin stepping, and one run took 140 to 200 s of CPU against a
   budget of 20 s, so it was not kept.
4. An amplifier that holds the reference cascode's drain and the prescaler drains at the
   prescaler gate voltage and drives VGP, so the reference is no longer diode-connected
   through its cascode: 3.215, 3.195, 3.220 and 3.216 % at tt, slow, hot and fast (dac
   bench, extracted array, 10 to 15 s of CPU a run). This design is kept, and the row is
   met.

The cause of the first three misses is the low-Vt unit at ff and 125 C. At D = 0 its source-gate voltage is
0.35 V, less than its own saturation voltage plus that of the reference cascode, so
the cascode in the diode-connected reference leaves saturation and the reference units
sit at another drain voltage than the output units. The prescaler drains also follow
VGP, which moves by up to 0.2 V between segments.

20 DAC bench convergence
========================

With the drivers' tail mirror outputs tied to 0.5 V the DC sweep took 66 s at tt, and
with the new switch cells up to 300 s, because many codes needed gmin stepping. The
DAC output sees only the driver's tail current diode, so that diode is now a
subcircuit of its own (``escdrv_gmdrv_input``) and loads each output in the dac bench.
One run then takes 21 s of ngspice time at tt, of which 13 s is netlist expansion. At
slow, codes 96 to 127 still need gmin stepping, and a run takes about 70 s.

21 Short met3 spines in the array layout
========================================

The first DRC of the drawn array gave 4 KLayout and 12 Magic errors of rule m3.6
(0.13 um2 against 0.24 um2) on the spines of nets with units in one row only. Every
spine is now at least 0.8 um long.

22 Prescaler ratio spread on the drawn array
============================================

The sigma of the first prescaler doubling over 30 samples is 0.32 %, 0.38 % and
0.27 % at tt, slow and fast (array-only bench, extracted), against the 0.3 % planned
for 40 um2 units. The schematic gives the same (0.42 % at tt), so it comes from the
unit size. A wider unit at the same current lowers the overdrive as much as it lowers
the threshold spread, so only a longer unit (two in series) or a larger unit current
would help. It is open.

23 Ladder servo margin at slow
==============================

The first loop-gain run gave the ladder servo 66.3, 34.4 and 92.6 deg at tt, slow and
fast. The 600 kohm nulling resistor put the Miller zero near 60 kHz, below the crossing,
which wandered with resistor corner and temperature up to the mirror and ladder poles.
A 200 kohm resistor alone gave 5.8 to 44 deg, because the two comparator gates on the
ladder pull the output pole of XMA5 down to the crossing. A 0.25 uA tail gave 77 to
115 deg but slowed the tap's settling to 10 us. A 1.5 uA sink at TOP now raises XMA5 to
2 uA, with a 0.5 uA tail and 200 kohm: 78 to 104 deg and at least 12 dB of gain margin.

24 VREF buffer margin at fast
=============================

The VREF buffer had 55.9 deg at fast, from the output pole of XMR5 loaded by both
comparator gates. Its tail was halved to 0.25 uA with loads of the same density, which
gives 68 to 82 deg.

25 Window thresholds by DC sweep
================================

A coarse and fine DC sweep of VDET took 221 s, because the servo output TOP sits
between two current sources with about 98 dB of loop gain and every point needed gmin
stepping. The window bench now ramps VDET at 0.5 mV/us in a transient and takes both
thresholds from one ramp, so the common lag drops out of the width. A pass takes about
4 s.

26 Reference buffer margin on the classical tank
================================================

With 316 pF from each pin to VSS the reference buffer's phase margin fell to 50.3 deg at
fast and 53.8 deg at tt. 10 kohm of source degeneration in its input pair gives 54.1, 58.2
and 63.4 deg at fast, tt and slow.

27 Operating point in the loop-gain decks
=========================================

The refbuf and cmloop decks ran an explicit ``op`` before their AC sweeps. At slow that
cost 50 s of gmin stepping in a 95 s cmloop run. The AC sweeps now start from their own
operating point, and cmloop takes 69 s.

28 Pulse clock in the top bench
===============================

Every corner of a pulse clock is a breakpoint, so 4.5 us of the whole circuit took 797 time
points against 488 with a sine clock of the same frequency. The top bench now clocks the
logic with a sine through 1 kohm.

29 Start calibration inside one transient
=========================================

Stepping the code inside one transient and extrapolating the envelope after each step gave
1.158 Vpp at code 51 (tt, Q 100) against about 1.135 Vpp from a settled run, and pausing a
transient with d_cosim in it gave "time reversal" errors from Icarus. Each calibration phase
is now a transient of its own without the logic, started at the amplitude expected for its
code.

30 Detector start at a fixed code
=================================

Twelve microseconds at a fixed code left the detector's filters 5 to 8 mV from their settled
values, and the calibration read 6 % high. At Q 100 the top run's first update still sees the
detector settling: at tt it holds code 51 at 1.1306 Vpp and climbs only at the second update.
It is open.

31 Tail settling taken at the first crossing
============================================

The start-up bench took the tail settling time as the first instant at which the ITAIL node
reached 95 % of its final value. With the new DAC the parked cascode drains dump their
charge into ITAIL at EN, which lifts the node to 0.76 V within 2 ns, so the figure read
0.002 us. It is now the end of the last excursion outside 5 % of the final value (3.6 us at
fast).

32 Start landing inside the window at Q 100
===========================================

The calibration scales the amplitude of one measured code to its neighbours by their unit
counts. At Q 100 the amplitude moves less than the current between adjacent codes (2.3 %
against 5 % at fast from code 52 to 53), so the start chosen one code below lock already lies
inside the window at slow and fast, holds for every update, and gives no step for the window
margin. The update grid is now taken from the bench's clock, so such a run still reports its
held amplitudes. It is open.

33 DC sweeps solved from scratch
================================

signoff runs ngspice with HSPICE compatibility (``ngbehavior=hsa``), under which every
point of a ``dc`` sweep is solved by the whole operating-point ladder from scratch: 24
Newton iterations a point at tt whatever the step, and gmin stepping at codes 96 to 127 at
slow (28 s and 67 s a dac run). Stepping the code once a second in a transient instead, so
that each point starts from the one before, matched the dc sweep within 6e-6 and took 5 s
at tt, but at the crossed corner ff, 1.98 V, -40 C it could not step from code 79 to 80
and cut its time step for ten minutes before it gave up. With the stacked prescaler and
the longer array units the dc sweep needed gmin stepping at every point at tt (267
iterations a point, 36 s). The dac bench now keeps the dc sweep and gives the operating
point ``.nodeset`` guesses for seven bias nodes, taken at code 16 and tt: 33 iterations a
point, 6 s at tt, 11 s at slow, 3.5 s at fast and 29 s at ff, 1.98 V, -40 C, with the
steps unchanged to 0.0003 %.

34 Extracted array of 684 devices
=================================

Magic's extraction of the array holds 514 units, 143 dummies and 27 other devices, each an
instance with its own parameter expressions, so every bench that held it spent most of its
set-up and device evaluation on the array. layout/reduce_extraction.py now writes the same
netlist with the parallel units of each group merged into one device with ``m = N`` and
``mult = N``, junctions kept at their totals, dummies dropped and every wiring capacitor
kept; signoff takes it as the array's own extraction and checks it against the schematic
and Magic's capacitance. The kit scales each device's threshold draw by ``1/sqrt(w l
mult)``, so a merged group gets the sigma of the sum of its units. Thirty samples of three
ratios with VGP and VGN held gave sigmas of 0.98, 0.15 and 0.79 % on Magic's netlist and
0.94, 0.19 and 0.79 % on the merged one (a deck run by hand on 20 December 2026 and not
kept). A dac run at tt fell from 28 s to 6 s, with the same nominal steps to 1e-5 %.

35 Smallest DAC step under mismatch
===================================

With 2 um x 20 um prescaler units and 2 um x 8 um array units, thirty samples at slow gave
a smallest step of 0.79 %, always at code 32, where the step had a sigma of 0.93 %. Taking
the mismatch out of parts of the array in copies of those runs (``mult = 1e8`` on the
devices) split it into 0.75 % from the prescaler NMOS and 0.74 % from the array PMOS, of
which the reference units gave 0.4 % and the groups switched at code 32 the rest: code 31
uses F0 to F3 and E0 at 0.125 uA a unit and code 32 uses E0 alone at 0.25 uA. Scaling the
draws as for larger devices gave a smallest step of 1.44 % for a prescaler of four times
the area, 1.68 % with array units of twice the area as well, and 1.85 % for four times
both. A 4 um x 40 um prescaler unit has no model (the nfet bins end at 20 um, as in entry 2),
so each prescaler unit is now two 4 um x 20 um devices in series on one gate, and each array
unit is 2 um x 16 um, which also works nearer strong inversion at 0.125 uA. The smallest
step is now 2.04 % in 90 samples and the prescaler ratio's sigma 0.23 % at slow.

36 Latch-up spacing and floating dummies of the stacked prescaler
=================================================================

The stacked prescaler unit is 41 um long, so the middle of its diffusion lay 20 um from the
tap strips between the rows, and Magic's LU.2 rule (n-diffusion within 15 um of a substrate
tap) failed on 30 places. A tap strip now runs between every pair of prescaler columns, at
a pitch of w + 1.40 um. The stacked dummies left their middle diffusion floating, so LVS
counted 40 devices where the schematic had 20; a dummy's middle strip is now contacted to
its supply like its ends, and LVS drops it.

37 Start inside the window at Q 100, after a measured start
===========================================================

Requiring the start code's own calibration phase to lie below the window (entry 32) was not
enough at fast: the phase at code 52 settled, by its extrapolation, at 1.120 Vpp against a
lower edge of 1.147 Vpp, but the regulation run then held 1.162 Vpp there. A climbing start
must now be estimated 4 % below the lower edge.

38 Fault builds refused by the extraction
=========================================

The first CI run after entry 34 rebuilt the merged netlist in both array faults, and
``signoff extract`` refuses a layout that does not match its schematic: the open-drain fault
is such a layout, and the half-width prescaler unit, drawn left-aligned, left its gate
contact off the gate track. signoff counts a build that fails as no catch. The open-drain
fault now builds only the GDS, and the narrow unit is drawn right-aligned, so its gate
contact sits where a full unit's does; both faults are caught again.

39 Detector bench ramp too short for an untrimmed window
========================================================

At the crossed corner ff, 1.98 V, 125 C with high passives the window at TRIM 16 lies
4.8 % high, and with the filters' lag the upper comparator had not tripped when the
bench's ramp ended at 1.38 Vpp. The ramp now runs to 1.5 Vpp.

40 Model's drive sweep too slow
===============================

The first block simulation of the model swept the code and the tank voltage together, in one
nested dc sweep of the DAC, both drivers and the reference buffer. Every step of the code
switched DAC groups, Newton failed and gmin stepping followed, and at tt the sweep had not
finished after nine minutes. The DAC is now swept alone through the dac bench's own circuit
(3 s), and the drivers are swept against an ideal tail current and an ideal VMID at three
currents a slice configuration. Each restart of that sweep still needs gmin stepping, so it
takes about 30 s at tt.

41 Model's detector line not settled
====================================

The first detector run of the model held each amplitude for 12 us from filter nodes set to
VDD / 2 + 0.3 V, and the level at 1.2 Vpp was still about 10 mV high when it was read. The
trim that the model took from it was TRIM 21 at 125 C, against 15 in the top bench, and the
model held Q 10 at +8.3 %. The trim is now the top bench's own search, and the detector line
holds each amplitude for 20 us from filter nodes near the settled level.

42 Model 5 % above the transistors at 125 C
===========================================

With the drivers' describing function taken from their static curve, the model gave 1.198 Vpp
at code 88 and Q 20 at tt and 125 C, and the whole circuit settled at 1.140 Vpp (5.1 %,
against a limit of 5 %). A forced 4 MHz tank voltage showed that the drivers' in-phase
fundamental at that code is 3.4 % below the static one, with a lag of 10 deg; the small-signal
loss at 4 MHz is only 0.5 %. The model now scales each slice configuration's limit by the
in-phase fundamental of a 4 MHz run at the target amplitude, against the static curve's at the
same tail current. The agreement is now 1.0 to 1.4 % at every corner and temperature.

43 Model's 4 MHz run read before the slices settled
===================================================

At slow and -40 C the 4 MHz run read the first tail current of the nine-slice configuration
0.75 us after E3 rose, and the in-phase current was still rising (81 uA in the first cycle
of the window, 146 uA in the second). Its factor of 0.72 made the model's step from code 111
to 112 -23.8 %, so the loop alternated between the two codes at Q 10 (100 changes per 100
updates) and the window margin came out at -14.6 %. The first hold after a slice switch is
now 1.75 us long, and the run fails unless the last two cycles of every hold agree within 1 %.

44 Window centre off its trim at slow and hot
=============================================

The model's loop rested around -0.93 % at tt, -2.51 % at slow, -1.88 % at hot and +0.29 % at
fast (CI run at commit 1dfe2eb), which looked like a supply drift of 1.0 to 1.6 %. The supply
term is much smaller: at 27 C, 1.62 V moves the settled window centre by -0.25 % at tt and
-0.10 % at ss, mostly through the detector gain. The shift came from the trim itself. The
trim read the detector 16 to 20 us after starting both filter sections at VDET = VREF, and
the slower filter pole (about 3.3 us) left that reading 0.72 % low at tt, 2.10 % low at ss with
high passives and 0.17 % low at ff. The trim therefore chose TRIM 15 at tt and 14 at ss where
a settled reading gives 16, and the model, which reads its detector settled, rested where
that trim put the window: -0.87, -2.52, -1.85 and +0.21 % at tt, slow, hot and fast by its
own detector line and thresholds. The trim now starts both filter nodes near their level and
reads the detector at 32 to 40 us, and fails unless the reading has settled to 0.2 %. The
window_drift bench shows the centre within -0.20 to +0.20 % of its trim point over the four
corners at -40 and 125 C (``signoff sim`` of the bench at each point, before the trim fix
reached the top and model benches).

45 Detector reading of the regulated waveform
=============================================

The tank waveform of whole-circuit runs at tt (code 122 at Q 5 and code 52 at Q 100) was fed
to the detector through 50 ohm and compared with a sine of the same fundamental, both read
settled. At Q 5 the third harmonic is 2.1 % and the fifth 0.46 %, and the detector reads
0.16 % below the sine of the same fundamental and 0.74 % below the sine of the same
peak-to-peak amplitude. At Q 100 the third harmonic is 0.1 % and the two figures are -0.03 and
-0.17 %. The amplitude rows measure peak-to-peak, so the waveform holds the tank 0.2 to 0.7 %
high, of the opposite sign to the -0.93 % of entry 44, which the unsettled trim reading
explains. A trim target raised by the mean of these figures would leave about 0.3 % either
way over Q; it is not applied, because the window has the margin. These were runs made by
hand on copies of the top bench's decks and are not kept in the project.

46 Start search ended by its phase count at the hot corner
==========================================================

At ss, 1.62 V, 125 C and Q 100 the calibration measured codes 50, 51, 52 and 51 (1.0020,
1.0413, 1.1071 and 1.0413 Vpp) against a threshold of 1.1068 Vpp and stopped after its four
phases with no start code, so function, window_margin and supply_current were not measured
there. Each phase scaled its own amplitude to the neighbours by unit count, and at Q 100 the
amplitude moves less than the current, so the predicted lock alternated between 51 and 52.
The search now keeps the highest code measured below the threshold and the lowest at or
above it, and measures only codes between them until the two are adjacent. It fails after
eight phases, with every code and amplitude in its message.

47 Top bench run time
=====================

The top run took up to 526 CPU s at Q 100 and 390 s at Q 5. The regulation run now pauses
after each update and ends at the first update after which the record holds a held code and
a step between adjacent codes, or after three updates. A Q 5 run starts at the first code
measured above the window. The calibration phases run in one ngspice session, are 3.6 us
long, and the window sweeps next to the trim span 15 % either way. At tt a run went from 352
to 278 s at Q 100 and from 297 to 229 s at Q 5 (lone ``signoff sim`` runs on a machine that
was running other benches). A 20 ns maximum time step made the regulation slower, because
the solver then cut its step more often, so it stays at 10 ns.

48 Missing compiled logic
=========================

With build/rtl/escdrv_ctrl.vvp missing, d_cosim only warned ("Unable to open input file"),
and the run went on with every code line low. The start-up bench failed three minutes later
with "the signal never reached 0.1". The top and start-up benches now stop before their
first simulation and name ``make rtl``.

49 Calibration follows its start amplitude
==========================================

At tt and Q 100 a calibration phase at code 51 settled at 1.0949 Vpp when started at
1.086 Vpp, and at 1.1302 Vpp when started at 1.115 Vpp; the regulation run then read
1.1285 Vpp there. The extrapolated envelope carries part of its start, so a climbing start
estimated 4 % below the window can lie only about 1.4 % below it. At fast and Q 5, code 122
read 1.2692 Vpp after a clean start, above the window, and the loop held 121 at +1.25 %,
where the run of the old search held 122 at +5.42 %. A phase whose settled amplitude lies
more than about 1.5 % from its start could be repeated, at about 15 CPU s a phase. It is
open.

50 Tail settling after EN
=========================

The tail current settled 3.8 to 6.3 us after EN, and start-up at Q 5 took 9.6 us at hot. Two
things held it up. When EN connects the groups, each parked group goes from VDS near zero into
saturation, and its gate charge kicked VGP down by 112 mV, which the diode-connected reference
recovered only through the gm of four units into more than 100 pF of gate. The start-up bench
also sets the code from reset to 127 0.8 us before EN, so VGP must first fall about 0.4 V, and
the old reference was still slewing at the EN edge. VGP is now driven by the reference
amplifier of entry 19. The tail settles within 1.27 us and start-up takes at most 3.22 us at
the four corners, at Q 5 and Q 100.

51 Reference amplifier first cuts
=================================

The first cuts of the VGP reference amplifier failed as follows (start-up bench and
transients of the DAC alone, by hand).

- A single-sided output, an 8:1 pull-up against a fixed 8 uA sink with a 2 uA tail, could
  pull VGP up with only about 8 uA. VGP overshot to 0.81 V and settled after 5 us at tt. The
  output now pushes and pulls, and EN raises the tail from 0.5 to 4 uA.
- With 0.5 uA of tail alone before EN, VGP was still slewing from the code change at the EN
  edge, and hot at Q 5 gave a tail settling time of 2.1 us. Two small comparators on VR now
  switch a weak pull-down or pull-up on VGP while VR is about 0.1 V off balance. Both are off
  at balance.
- A strong large-error drive (w 4 um, L 0.5 um) charged the loop's 20 pF zero capacitor and
  made VGP ring. At tt ITA swung from 0.6 to 1.0 V for the whole run, and at slow ngspice
  stopped with "timestep too small". The drive devices are now 0.42 um x 2 um.
- The amplifier loop makes Newton fail in the dac bench's dc sweep unless the guesses are
  close. At slow the tt guesses needed 113 gmin steppings and 85 CPU s. The guesses are now
  the slow corner's at code 16, with AREF 30 mV low so that hot converges too, and a run
  takes 10 to 15 s at every corner.

52 Comparator gates on the reference loop
=========================================

The large-error comparators put 60 um2 of gate on VR (about 0.5 pF), which made a pole with
the loop zero's 200 kohm near the EN-high crossing: 45.0 deg of phase margin at slow and
48.4 deg at tt (dacref_loop bench). Inputs of 10 and 5 um2 gave 57.0 and 60.1 deg, and the
40 fF wire load on VR then took slow to 54.2 deg, so the inputs are now 2.5 and 3.5 um2, which
gives 60.8 deg at slow and at least 56.1 deg at every corner, crossed corners included.

53 Pull-down comparator on at balance
=====================================

The first shrink drew the comparator input XH1 at 0.5 um x 5 um against its reference device
XHB at 2 um x 20 um. The narrow-width threshold shift cut XH1's current below its load, so HX
sat at 0.97 V at slow and the pull-down conducted at balance. Its high-gain path joined the
loop, which then had -16.5 deg of phase margin with a 3.4 MHz crossing at slow. XHB is now
drawn like XH1.

54 Pull-down threshold close to balance
=======================================

With a 2:1 current ratio the pull-down tripped only 10 to 45 mV below IBIAS, and the mismatch
of such small devices could bring back entry 53. The load is now a quarter of the input's
current (XH2 L from 4 to 8 um), which moves the trip to 65 to 110 mV below balance, and the
pull-up trips 65 to 105 mV above it, from slow to fast.

55 Standby tail halved
======================

With the amplifier's standby tail at 0.25 uA, EN low at code 16 had 42.8 deg of phase margin
at ff_low_hot and 43.8 deg at fast, because the crossing dropped to 41 kHz, onto the loop's
40 kHz zero. The tail stays at 0.5 uA, and the amplifier and comparators add 3.9 uA to the
standby current at tt.

56 Deep n-well diodes in square microns
=======================================

The kit's ``diode_pw2dn`` and ``diode_ps2dn`` cards give junction capacitance and saturation
current per square micron but series resistance per square metre. With the area in square
microns the series resistance falls to a few picohms, and ngspice resolved the diode current
only in steps of 2^-15 A. The first pin-well block then found an operating point with its
p-well at -1.81 V, 0.8 V below both pins, and 10.5 uA into each pin at -1 V. The wells'
diodes are now given in metres, where their dc current is sound but their charge is 1e12
small, and each well's capacitance is estimated beside them as a plain capacitor.

57 One well for both pins
=========================

One n-well and one p-well served both pins at first, each tied to a pin by a device gated
from a rail. With LC1 at -1 V and LC2 at +1 V, the tie to LC2 saw the p-well at -1 V as its
source and closed, and the pins drew 167 uA through the well. Each pin now has its own wells
(one ``escdrv_pinwell`` a pin).

58 Ties gated from the other pin
================================

Ties gated from the other pin close once the pins differ by a threshold, but they also
close with both pins high, where the p-well's lower terminal is VSS. With both pins at
+1 V the p-well rose to +0.36 V and forward-biased its VSS junctions, 0.9 uA at ff and
125 C. They were dropped. Within a threshold of the rails the wells follow the pin through
its own junctions, and the switches on the pin have a regular threshold, so their leakage
with the gate at the well stays in nA (unsupplied bench).

59 Regular-threshold output mirror
==================================

A regular-threshold PMOS mirror on the pin needs 1.27 V of gate drive at 250 uA at slow
(100 um x 0.5 um), which leaves its diode node at 0.35 V, below the input pair's tail. The
mirrors stay low-threshold, and the pin carries only regular-threshold switches in the pin's
wells: a 200 um PMOS with its gate at PONB and a 30 um NMOS with its gate at PON. The PMOS
switch needs L 0.15 to conduct at 1.62 V and -40 C, and a 0.25 um switch dropped 0.3 V at
420 uA there.

60 Shared output mirrors, lag and range
=======================================

The shared mirrors see the whole range of the tail current, 10 to 250 uA, where a mirror in
each slice saw a ninth of it at full scale. Sized for full scale at 1.62 V, their gates and
the drains of all nine slices load the mirror nodes near lock. The lag at 4 MHz and 10 uA
(gmdrv_char, deg at tt / hot / slow / fast) and the limit's change with the pins at
VMID +- 0.33 V at full scale (range, %) went as follows:

- Mirrors 120 um x 0.5 um with cascodes: lag 19.5 / 25.9 / 14.9 / 21.7.
- Mirrors 17 to 36 um x 0.5 um, cascodes 160 um x 0.5 um: lag 11.3 / 18.6 / 9.6 / 23.3, and
  the limit at full scale at slow 0.90 of B ITAIL, because the pair starved the tail (note 61).
- The pin switch as the output cascode, its gate a current-tracking bias: the limit near lock
  1.41 times B ITAIL at tt and the output resistance near lock 210 kohm at slow, because the
  copy ran at a drain voltage twice the diode's.
- Narrow diode-side cascodes (70 um), which sit in triode near lock and load the diode node
  with their channel, and a replica of the pin switch on the diode side: lag 11.8 / 15.9 / 9.7
  / 15.6 and range 2.7 / 5.6 / 1.7 / 2.7. This one is built; with the 0.25 um pin switches of
  note 65 it gives lag 12.6 / 16.2 / 10.06 / 15.6 and range 2.0 / 4.5 / 1.8 / 2.6.

At hot the PMOS mirror needs 0.41 V of overdrive at full scale, and the pin at VMID + 0.33 V
leaves 0.48 V for mirror, cascode and switch, so the mirror works in triode there. A mirror
twice as wide gave range 4.4 % at hot and lag 17.4 deg. The lag near lock and the range at
hot therefore stay above their budgets of 10 deg and 3 %, with the figures above; the limit
over ITAIL changes by at most 0.34 % at a slice switch (slice_step).

61 Tail starved at full scale
=============================

At slow with the input pair 20 um x 0.25 um, the conducting half needed 0.67 V of gate drive
at 250 uA, and the tail sat at 0.14 V, where the tail mirror gave 90 % of ITAIL. The tail
mirror's lower devices (XMT1 and XMT3) are three times wider, which brings it to 96 %.

62 Floating VDD charged through the well
========================================

With VDD open, a pin above VDD charged VDD through the well tie to the pin and the well's
tie to VDD, whose gate PONB then sat at VSS, because a VDD of 0.7 V already looked supplied.
The pin wells drew 299 uA at ff, 125 C and +-1 V. The tie to VDD is now gated from the pin
itself, so it conducts only while the pin is a threshold below VDD, and the tie of the
p-well to VSS likewise. The pin-well block alone draws at most 37 nA a pin at ff and 125 C.

63 Rectifier switches on the pin wells
======================================

- With its NMOS switches on PWL and PMOS switches on NWH, the regular-threshold switches
  barely conducted near VMID at slow (80 to 460 kohm against the 500 kohm filter input), and
  the detector read 9.6 % high. The NMOS switches sit in a p-well of their own, held at
  VDD / 2 while supplied and floating below the lower pin without supply.
- With that p-well on PMID, the lower pin's junction conducted at each peak at 125 C and
  pulled VREF 8 mV low (detector +4 %). The p-well has its own divider and ties.
- A divider of four diode-connected PMOS carried almost no current at slow, and coupling
  moved the p-well to 0.91 V. It is two 0.42 um x 15 um devices.

64 Top bench starts with the new output stage
=============================================

- At Q 100 the calibration's estimate at code 52 was 1.095 Vpp, where the regulation held
  1.158 Vpp, so the run started inside the window and showed no step (window_margin
  unmeasured). The tank common mode settles from the operating point, 0.81 V, to 0.885 V
  for about 20 us after the kick, and the drive rises with it. The climbing start is now
  estimated 7 % under the window, and four updates are allowed.
- At hot and Q 5 the first update held code 124 at 1.299 Vpp (+8.3 %), because the detector,
  started from its estimate, read 200.5 mV at the decision against a HI threshold of
  199.4 mV and a settled reading of 205.9 mV. A falling start now comes one code higher and
  the logic leaves reset one update period later. The measurement's update grid also reached
  back before the first update; it now starts at the first update when the bench knows it.

65 Pin switches leaking into an open VDD
========================================

At ff and 125 C the PMOS pin switch at L 0.15 leaked 2.5 uA with its gate at the well and
0.75 V across it, and with VDD open that leakage lifted VDD to 0.94 V, where the supply
detect read the chip as supplied and closed the switches. The pin then drew 16 uA. The
switches are now 320 um x 0.25 um (PMOS) and 40 um x 0.25 um (NMOS), which leaves VDD at
22 mV, and PON follows EN, because no threshold separates an open VDD at 0.9 V at fast from
1.62 V at slow. A device gated by EN clears the PON latch while EN is low. With the pins
released whenever EN is low, the powered resistance across the pins went from 0.77 to
1.6 Mohm (off_load_mohm).

66 Held capacitors on the pin wells
===================================

MIM capacitors of 0.45 pF from NWH to VDD and PWL to VSS, and of 0.2 pF on PON and PONB,
were charged through the weak well ties on each swing of a dead pin and lost that charge
between swings. At ff and 125 C the dead core loaded a coupled tank with 0.62 Mohm at
1.2 Vpp (dual bench). Without them it reads 1.29 Mohm there, and the switch gates still
hold within about 20 mV of their rail while the chip runs.

67 Rectifier midpoint and p-well
================================

- The midpoint pair at 2 Mohm a side put 1 Mohm in series with the reference filter, so VREF
  lagged VDET, the detector's response peaked by 20 % at 16 kHz, and the model's two-pole fit
  failed at every corner. The pair is back at 1 Mohm a side.
- With the pins released while EN is low, the switch p-well's divider of 5 nA took hundreds
  of microseconds to recover. The p-well is tied to VMID through the same two switches.

68 Driver enable on the EN pin
==============================

The driver's buffered enable was a node named ``en`` beside the port ``EN``. ngspice names
are not case-sensitive, so the buffer drove the EN pin and, with the first inverter, made a
latch on it. With VSS open the core's 59 uA left through EN. The node is now ``ena``, and a
scan of every subcircuit found no other such pair.

69 Dual bench operating point
=============================

With the dead pins released, the first operating point of a run at 4 Vpp failed to converge,
and the transient that ngspice substituted started with 30 mV across the coupled coils, which
the bench rightly refused. The wells and switch gates now get a nodeset at 0 V, and each run of
the bench holds one amplitude, so a failure at 4 Vpp voids only the reported figure.

70 Q 5 at hot holds code 123
============================

The whole circuit at Q 5 comes down from code 125 at hot and holds code 123 at 1.248 Vpp
(+3.97 %), where q5_lock_code allows 122. Code 122 gives 1.211 Vpp there, so a loop that
climbs holds 122; one that comes down holds the first code inside the window, and code 123
lies 0.5 % below the window's top. The limit at full scale sources 1.05 and sinks 0.96 times
B ITAIL at hot with the pins at VMID, and the source falls 4.5 % with the pin at VMID +
0.33 V, where the output cascode runs in triode. Three changes were tried on the driver
alone (gmdrv_char at four corners, range at hot):

- A replica of the pin switch at its own length (160 um x 0.25 um): range 4.6 %, and the lag
  at hot rose from 16.2 to 18.5 deg, because the replica loads the mirror node.
- The same replica with the output cascode at the diode side's width ratio: range 5.3 %.
- The cascode bias device three times wider, and half as wide: range 5.8 and 4.9 %.

None was kept. q5_lock_code, driver_range and driver_lag stay pending.

71 Dual bench at 4 Vpp
======================

With the dead pins 2 V apart at the operating point, gmin and source stepping failed at
slow, and then at fast once a board leakage was added. ngspice then finds the operating
point by a transient, whose default 10 us leaves 2 % of the coupled tanks' ringing across
the coils, and the bench refused that start (40 mV against its 1 mV). The bench now has a
board leakage of 1 Gohm a pin outside the pin probes, and its operating-point transient
ramps the sources over 30 us of 40 us. Without the leakage, the lower dead pin at fast and
4 Vpp reached only -0.13 V, so the dead tank's common mode sat near +0.87 V, and the load read
0.65 Mohm; with it the pins swing about ground, down to -1.0 V, and the load reads 1.04 Mohm.
The 4 Vpp figure therefore depends on where the dead tank's common mode sits, which the
microseconds of a run do not settle. The 1.2 Vpp figure moved by at most 0.02 Mohm.

72 Output mirror ratio near lock
================================

The limit near the Q 100 lock code is above B ITAIL: 1.08, 1.02, 1.11 and 1.31 times at
10 uA at tt, slow, hot and fast (gmdrv_char, limit_ratio_10u), against 1.008 with the
mirror of each slice before. At 10 uA and fast, the diode-side mirror device runs at a
source-drain voltage equal to its gate voltage, 0.18 V, because its narrow cascode and the
switch replica sit in triode there, while the output cascode's fixed bias leaves the output
mirror device at 0.62 V. In weak inversion at 125 C the drain-induced barrier lowering of
that difference raises the output by 44 % (one op at fast, ITAIL 10 uA: 10.0 uA in the
diode, 28.9 uA out of the two output units). The ratio is the same for every slice, so the
steps at the slice switches hold (slice_step), and the loop model takes the driver's
measured curve at each corner, so no row sees it; it stays outside the driver's 2 % budget
of the limit. A cascode bias three times wider lowers it to 1.22 at fast and raises the range
at hot to 5.8 % (note 70); it was not kept.

73 Ideal IREF with the ground open
==================================

The first lost-ground bench fed IREF from an ideal 1 uA source on VDD. With VSS open, that
source pushed the reference pin, and with it the core's VSS, to 2.19 V, above VDD, and the
record looked like a fault of the core. The bench now feeds IREF from a PMOS mirror on VDD,
which cannot rise above VDD; VSS floats to 1.70 V and the pin currents did not change
(doc/lost_ground.rst).

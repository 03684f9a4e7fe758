=====================
escdrv design review
=====================

1 Findings and their fixes
==========================

The plan was reviewed before any circuit existed, and each finding was then built
into the circuit or its benches. The table below gives every finding, its severity,
the fix as built and the test or run that covers it. A dash in the figure column
means the covering run is not built yet or has no figure of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix as built
     - test or run, figure
   * - R1
     - fatal
     - Synchronisers clocked by the update clock decide two updates late, so the
       code cycles over four codes at Q 100.
     - ``escdrv_ctrl`` synchronises CMP_HI, CMP_LO and EN with two flops on CLK
       and updates every 50 CLK cycles, so a decision uses a sample two to three
       cycles old.
     - top bench: held updates at Q 5 and Q 100 (tt: code 122 held at Q 5 with 2.65 % error, code 52 held at Q 100 with 0.70 %). The logic bench
       locks a behavioural tank with the envelope and detector lags at Q 5, 20 and 100
       from codes 127 and 16, and sees no code change in the 50 updates after lock. The
       model's hunting row: at most 0.1 code changes per 100 updates in 1000 updates of
       steady state with seeded detector noise, over Q 5 to 100 at every corner (CI run
       at commit 1dfe2eb).
   * - R2
     - fatal
     - Trimming the regulated amplitude ties over several TRIM codes, and the
       loop then rests anywhere in a window known only to a step.
     - The top bench trims the window centre: it feeds the transistor detector a
       1.2 Vpp, 4 MHz input at 27 C and 1.8 V and picks the TRIM whose
       centre is nearest.
     - top bench: ``trim_code`` and ``trim_centre_err_pct`` (tt: TRIM 15, window centre 0.075 % below the detector signal, CI run at commit 1dfe2eb).
       The model bench takes the same trim and locks every Q from code 127 and from
       code 16: amplitude row at most 6.94 % (slow, -40 C), CI run at commit 1dfe2eb.
   * - R3
     - serious
     - The weak-inversion ceiling I_M / (2 n UT) leaves 2.2 to 3.2 mS at code 127
       and 125 C, which slows the Q 5 start-up.
     - The driver's input pair is nine weak-inversion slices switched by E on one
       tail (gmdrv_char: 5.54 mS at code 127 at tt, 4.54 mS at fast).
     - startup row: 5.06 us at Q 5 at the fast corner, the slowest of the six runs.
   * - R4
     - fatal
     - Prescaler units of array-unit size give a ratio sigma of 1.4 %, so the
       steps at codes 32, 64 and 96 fall under 1.5 % in one sample of six.
     - Eight separate prescaler units in strong inversion, each its own instance;
       first 2 um x 20 um, now two 4 um x 20 um in series (160 um2, D2).
     - dac rows, 30 samples a corner (see R11 and finding D2). Planted fault of a
       half-width prescaler unit in the drawn array, caught by the array-only row
       prescale_nominal.
   * - R5
     - serious
     - At the slow corner the driver's common source sits too low for a DAC unit
       and its switch, so I_M compresses with the code.
     - The DAC feeds a diode in each driver, mirrored to the tail.
     - dac bench prints the diode voltage over codes 16 to 127 (nominal runs: smallest step 2.74 % tt, 2.94 % slow, 0.61 % fast).
   * - R6
     - serious
     - 510 unit gates charged from a small reference take 4 to 28 us after EN.
     - Bias, prescaler, array gate line and VCAS stay biased with EN low. EN only
       gates the output switches, through the NAND that drives each switch.
     - startup bench: the ITAIL node is within 5 % of its final value 1.3 to 3.6 us
       after EN over the three corners.
   * - R7
     - serious
     - A limit moving by 2 % at slice switches, with the soft-limit change, makes a
       tank step wider than the window.
     - One tail for all slices, so the limit is B I_TAIL whatever the slices.
       Comparator input pairs of 40 um x 10 um.
     - gmdrv_char prints the limit change at codes 48, 80 and 112
       (gmdrv_char: 5.54 mS at code 127 at tt, 4.54 mS at fast). The wcmp_window run of
       30 samples gives a width error of 0.66, 0.63 and 0.75 % at 3 sigma (tt, slow,
       fast), and the model's step table, which holds the drivers' 4 MHz factor, gives a
       largest amplitude step of 6.6 to 7.6 % against a window of 9.0 to 9.2 %.
   * - R8
     - serious
     - Six whole-circuit transients of 400 us take 30 to 100 minutes.
     - The top runs start from ``.ic`` at the start code's amplitude, run five
       updates and scale CLK with Q.
     - CPU time of each bench in the README; CI wall time recorded there.
   * - R9
     - minor
     - One RC section leaves millivolts of 8 MHz ripple, so the comparators
       chatter near a threshold.
     - Two RC sections in each path of the rectifier (500 kohm with 4 pF, then
       2 Mohm with 1 pF).
     - det_char: 0.025 mV peak-to-peak ripple at tt.
   * - C1
     - serious
     - Near Q 58 lock falls at codes 64 and 65, a 6.25 % current step. With the
       soft-limit factor and the width error the amplitude step exceeds an 8 %
       window, so the loop alternates at every update.
     - The window is 9 % of the target wide, which leaves 7.4 % for the error
       budget.
     - det_char: window 8.97 % at tt. Row window_margin (transistors, Q 5 and Q 100,
       every corner): 2.36 % at the least; row model_window_margin (model, every code
       that locks at Q 5 to 100, tt): 2.24 % (CI run at commit 1dfe2eb).
   * - C2
     - serious
     - With EN rising after reset but before the first CLK edge, or a reset pulse
       while EN stays high, the code register keeps its reset value and START is
       never loaded.
     - A run flag, cleared by reset and by EN low, selects START until the first
       edge that sees a synchronised EN, which loads START.
     - logic bench (``tb/escdrv_ctrl_tb.sv``, row logic_bench) runs both sequences
       and the reload of START with EN low: 0 failures (``signoff sim`` of the bench
       logic at tt).

2 Findings after the first whole circuit
========================================

The first whole circuit was simulated at review, and the revised plan added R10 to R15.
The table below gives each of them and each finding met while building this revision,
with the fix as built and the run that covers it. Figures are from the schematic (the
drawn array extracted) unless the entry says otherwise, each from ``signoff sim`` of the
named bench at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix as built
     - test or run, figure
   * - R10
     - fatal
     - With 158 pF across the coil each pin sees about 6 pF, and the tank common-mode
       loop through both drivers has 10.2 deg at tt and -5.1 deg at slow.
     - Every bench uses the classical tank: 316 pF from each pin to VSS and 5 pF of
       pad. The application circuit requires the two capacitors to VSS.
     - cmloop_pm: 84.5, 82.1 and 84.2 deg at tt, slow and fast. The floating
       arrangement stays as the stretch row cmloop_floating_pm (10.2, -5.1 and 18.6 deg).
   * - R11
     - fatal
     - Off low-Vt switch cascodes with their source floating to VDD leak 164 nA a um
       at 125 C, so code 16 gives 7.04 uA at fast.
     - Always-biased low-Vt cascodes and a low-Vt NMOS that cuts each group from its
       output, with the off cascode drain parked at VDD.
     - dac: code 16 gives 2.07, 2.01 and 2.15 uA, and an off unit leaks 0.0002,
       0.0000003 and 0.078 % of a unit at tt, slow and fast (row dac_off_leak, 1 %).
   * - R12
     - serious
     - A tank forced by ``.ic`` rings down in its first microsecond, and the first
       update of the Q 5 run moved the code the wrong way.
     - A bench source in series with the coil holds the pin difference through the
       operating point and steps to zero at t = 0; the detector's filter nodes start
       settled; the start code is found by calibration runs at the corner.
     - top: at Q 5 the start lands two codes above lock at every corner. At Q 100 a
       climbing start must have been measured in its own calibration phase at least 4 %
       below the window's lower edge (failure notes 32 and 37).
   * - R13
     - serious
     - One whole signoff run must stay under 180 CPU minutes.
     - The dac bench loads each output with the driver's input diode alone and guesses
       its bias nodes; refbuf and cmloop drop their extra operating point; every bench
       simulates the merged extraction of the array (D5, D6).
     - README run-time table (121 CPU minutes of bench runs with the model, logic and
       flow); ``.ci/run`` at commit 1dfe2eb counted 115 CPU minutes in all and took
       1085 s on 8 cores.
   * - R14
     - serious
     - 158 pF across the coil makes the common-mode loop unstable at slow.
     - Not adopted: the application circuit requires the two capacitors to VSS.
     - stretch row cmloop_floating_pm.
   * - R15
     - serious
     - No planted fault moves a figure of the model.
     - A second entry of the half-width prescaler fault is aimed at the project row
       model_window_margin, held at tt, so the catch costs one model run.
     - faults: caught by model_window_margin, -14.91 % at tt (CI run at commit 1dfe2eb).
   * - D1
     - serious
     - At ff and 125 C the low-Vt unit's source-gate voltage at D = 0 (0.35 V) is less
       than its saturation voltage plus the reference cascode's, so the reference
       cascode leaves saturation and the step at code 32 falls to 2.71 %.
     - Fixed by the fourth design of failure note 19 (R21): a reference amplifier holds the
       reference cascode's drain and the prescaler drains at the prescaler gate voltage and
       drives VGP. A servo on the group drains before it met tt and fast but cost 140 to
       200 s a DAC run.
     - dac_nominal_min at four corners (R21 below).
   * - D2
     - serious
     - The 2 um x 20 um prescaler units give a first-doubling sigma of 0.32 to 0.38 %
       against the 0.3 % planned, and the step at code 32 has a sigma of 0.93 % at
       slow, of which the prescaler gives 0.75 % and the array PMOS 0.74 % (failure
       note 35): code 31 and code 32 use other groups at other unit currents.
     - Each prescaler unit is two 4 um x 20 um NMOS in series on one gate (four times
       the area at the same current), with tap strips between the columns for the
       latch-up rule; each array unit is 2 um x 16 um.
     - dac_step_min, 30 samples a corner: worst 2.20, 2.04 and 2.20 % at tt, slow and
       fast; prescale_ratio sigma 0.19, 0.23 and 0.15 % (``.ci/run`` of 20 December
       2026).
   * - D5
     - serious
     - Under signoff's HSPICE compatibility every point of a ``dc`` sweep is solved from
       scratch, so the dac bench cost 28 s a run at tt and 67 s at slow.
     - The dac bench gives the operating point ``.nodeset`` guesses for its seven bias
       nodes; a transient code sweep was tried and dropped (failure note 33).
     - dac: 6, 11 and 3.5 s a run at tt, slow and fast; the steps unchanged to 0.0003 %.
   * - D6
     - serious
     - Magic's extraction of the array holds 684 devices, each a kit subcircuit, and
       every bench that holds the array evaluated them all.
     - layout/reduce_extraction.py merges the parallel units of each group (``m`` and
       ``mult``), drops the dummies and keeps every capacitor; signoff checks it
       against the schematic and Magic's capacitance.
     - layout tests of the merging; 30-sample group-ratio sigmas within sampling error
       of Magic's netlist (failure note 34).
   * - D7
     - serious
     - The 2 um x 16 um array units double the gate capacitance on VGP. In a dac-bench
       transient at code 127 and tt, VGP dips 112 mV when EN rises and is still 9 mV
       low 15 us later, and the tail current overshoots by half.
     - Fixed with R16: the reference amplifier drives VGP and absorbs the kick.
     - startup and tail_settle at four corners (R16 below). Before the fix, 6.75 and
       9.11 us at Q 5 at tt and fast.
   * - D3
     - serious
     - The ladder servo had 34.4 deg at slow, and the VREF buffer 55.9 deg at fast.
     - A 1.5 uA sink at the servo output device with a 200 kohm nulling resistor; the
       VREF buffer tail halved with loads of the same density.
     - wcmp_loop: worst 77.7, 82.0 and 68.0 deg at tt, slow and fast.
   * - D4
     - minor
     - refbuf had 50.3 deg at fast on the classical tank.
     - 10 kohm source degeneration in the input pair.
     - refbuf_pm: 58.2, 63.4 and 54.1 deg.

3 Findings after the corners, the drawn array and the model
===========================================================

The landed circuit was simulated again at review, with the crossed corners run for the
startup and top benches and an unsupplied core swept at DC, and the revised plan added a
fourth corner, hot (ss, 1.62 V, 125 C, high passives), and the dual-coil mode. The table below
gives each finding with the fix as built and the run that covers it. R18, R23 and R25 to R28
belong to the new output stage and the dual-coil mode, which are built; R29 belongs to the
model's coupled tank, which is not built yet. Figures are from the schematic with the DAC
array extracted, from the CI run named in the README (section 3) unless the entry names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix as built
     - test or run, figure
   * - R16
     - serious
     - Start-up at Q 5 took 9.11 us at fast and 9.62 us at hot, and the tail current
       settled 3.8 to 6.3 us after EN, because the EN edge kicked VGP by 112 mV and the
       diode-connected reference recovered slowly (D7).
     - VGP is driven by the reference amplifier of ``escdrv_dac`` (failure notes 50 and
       51).
     - startup and tail_settle at four corners, Q 5 and Q 100: start-up at most 3.22 us (hot, Q 5), tail within 1.08 us (hot, Q 100). Crossed corners
       (``make crossed``): start-up 1.45 to 2.63 us, tail within 1.10 us.
   * - R17
     - serious
     - The model's loop rested 0.93 to 2.51 % below the target at tt, slow and hot, which
       looked like a supply drift of the window.
     - The trim read the detector before its filters settled (failure note 44). It now
       reads it settled and checks that it has. The supply term itself is 0.1 to 0.25 %.
     - window_drift at four corners and at -40 and 125 C: -0.20 to +0.20 %. Model amplitude
       row: at most 4.88 % (slow, -40 C), against 6.94 % before the fix.
   * - R18
     - serious
     - At 1.62 V the cascoded output mirrors leave saturation at full current, so Q 5
       locks at codes 125 to 127 with a compressed top step.
     - One PMOS and one NMOS output mirror for each driver, fed by all nine slices, with
       the pin switches outside the cascodes and a replica of the PMOS switch on the
       diode side (failure notes 59 to 61 and 65).
     - q5_lock_code (top at Q 5): codes 121, 122, 123 and 120 at tt, slow, hot and fast,
       against 122, 125, 126 and 122 before; hot misses by one code and stands in
       ``signoff/pending`` (failure note 70). driver_range (gmdrv_char): 2.0, 1.8, 4.5
       and 2.6 %, hot pending (failure note 60).
   * - R19
     - serious
     - The top bench at hot and Q 100 found no start code within its four calibration
       phases.
     - The search brackets the threshold with two adjacent measured codes and fails after
       eight phases with every code in its message (failure note 46).
     - top at four corners: every run holds a code after a step between adjacent codes, held error at most 4.89 %; crossed corners: every run holds, held error at most 7.28 % (ff with high passives, Q 5).
   * - R20
     - minor
     - Without the compiled logic a bench ran on with every code line low.
     - The top and start-up benches stop before their first simulation and name
       ``make rtl`` (failure note 48).
     - tests/test_top_bench.py, with the compiled logic missing.
   * - R21
     - serious
     - dac_nominal_min stayed at 2.88 to 2.95 % after three designs (D1).
     - Fourth design: the reference amplifier holds the reference cascode's drain and the
       prescaler drains at the prescaler gate voltage (failure note 19).
     - dac_nominal_min: 3.22, 3.19, 3.22 and 3.22 % at tt, slow, hot and fast.
   * - R22
     - minor
     - Without the README's pip line ``make demo`` simulated for 7 minutes and then
       stopped on a missing matplotlib.
     - ``make demo`` and ``make test`` run ``make setup`` first, which installs
       requirements.txt and checks for the simulators.
     - ``make setup`` on the CI clone with an empty HOME (``.ci/run`` no longer installs
       packages itself).
   * - R23
     - serious
     - Unsupplied, the core clamps a coupled tank: 3.6 uA at +-0.3 V and 0.39 mA at
       +-0.5 V on the pins, with VDD open.
     - Every device with a terminal on a pin is a regular-threshold switch in a well of
       that pin's ``escdrv_pinwell``: the n-well follows the higher of VDD and the pin, the
       isolated p-well the lower of VSS and the pin, and the switch gates PON and PONB
       follow EN, so with EN low or without supply they sit at their wells and the
       switches are open (failure notes 56, 57, 62, 63, 65 and 66).
     - unsupplied (dc sweeps, VDD open and at 0 V): unsupplied_pin_low_ua and
       unsupplied_pin_ua, off_load_mohm with EN low; dual (Q 20 tank coupled with
       k = 0.5 to a driven coil): unsupplied_load_mohm at 1.2 Vpp, and 4 Vpp printed;
       the isolated bulk tied to VSS is a planted fault that fails unsupplied_pin_ua. At
       tt, slow, hot and fast: 0.30, 0.28, 0.26 and 0.36 uA within +-0.3 V; 1.00, 0.94,
       0.87 and 1.21 uA within +-1.0 V; 1.45, 8.46, 1.75 and 1.66 Mohm with EN low; 1.89,
       2.12, 1.89 and 1.29 Mohm on the coupled tank at 1.2 Vpp.
   * - R24
     - serious
     - A fourth corner brings one whole signoff run to about 160 CPU minutes.
     - The top bench's calibration and regulation stop as soon as they have what they
       measure (failure note 47).
     - README run-time table at four corners (section 7), faults included.
   * - R25
     - fatal
     - Ties closed only for a pin below -Vt leave the regulated swing on dead pins
       unprotected.
     - Not built as planned: ties gated from the other pin also close with both pins
       high, where they forward-biased the p-well's junctions to VSS (0.9 uA at fast,
       failure note 58). Each pin has its own wells, tied to the pin and the rail by
       devices gated from the pin itself, and within a threshold of the rails the wells
       follow the pin through its own junctions.
     - unsupplied_pin_low_ua, pins opposite and at the same voltage, VDD open and at
       0 V: at most 0.36 uA (fast).
   * - R26
     - serious
     - Tying the output cascodes' shared gate to a pin pulls the bias diode's drain
       junction below VSS.
     - No bias node reaches a pin: the output cascodes sit inside the mirrors, and the
       pin switches' gates are PON and PONB of each pin's own ``escdrv_pinwell``.
     - unsupplied_pin_ua within +-1.0 V: at most 1.21 uA (fast); the planted fault with
       the output NMOS body on VSS fails it.
   * - R27
     - serious
     - Four corners and the dual-coil benches would bring a whole run to about 186 CPU
       minutes.
     - The amplitude rows run at tt, slow and fast only (the lock), and the top run is
       shorter. The dual bench runs one amplitude a run and holds both supply cases in it;
       the driver's slice rows run on one driver bench (slice_step, 2.5 s a sample).
     - README run-time table (section 7), redone with the new benches.
   * - R28
     - serious
     - An output mirror in each slice moves the limit at a slice switch by about 1.3 %
       sigma.
     - One output mirror for each polarity, fed by all nine slices, with each slice
       switched in its common source (failure note 60).
     - slice_step, 30 samples at four corners: at most 0.24, 0.35, 0.39 and 0.35 % at tt,
       slow, hot and fast. The lag near the Q 100 lock code (driver_lag) is 10.06 to
       16.2 deg and stands in ``signoff/pending`` (failure note 60).
   * - R29
     - serious
     - With a dead partner on a coupled coil the live driver also supplies the dead tank's
       loss and runs out of current at low Q.
     - Not built yet: the coupled tank in the model. The dual bench sets 1.2 Vpp on the
       dead pins with a driven partner and measures the dead core's load; the live loop
       with a dead partner is not simulated.
     - Not built yet: the model's dual-coil table, which is not a row of the
       specification and has no pending row.
   * - R30
     - minor
     - The trim set-up named no EN state or code. At a high code the drivers add to the
       source and set the window high.
     - Datasheet section 8: trim with EN high and the code held at 0.
     - \-

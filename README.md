# escdrv

escdrv is the coil excitation driver of an automotive inductive position-sensor chip, on
SKY130. It holds an off-chip LC tank (10 uH, 158 pF, 4 MHz) at 1.2 Vpp differential for coil
Q from 5 to 100. Two cross-coupled, current-limited Gm drivers make the tank's negative
resistance, and a digital loop steps their current limit through a 7-bit piecewise-linear
exponential current DAC, so every code above 16 moves the amplitude by 3.2 % to 6.25 % at any
Q. The driver follows "LC Oscillator Driver for Safety Critical Applications" (sections 2 to 6,
and section 8 for pins that an unsupplied escdrv releases) and "An Inductive Position Sensor
ASIC" (section 3.3).

## 1 Block diagram

```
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
  [escdrv_pinwell x 2: wells and switch gates of LC1 and LC2, from EN]
```

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, wired together in
`escdrv_core`. The logic is `rtl/escdrv_ctrl.sv`, run in ngspice through d_cosim and Icarus.
The DAC unit array is drawn by `layout/escdrv_dac_array.py` (common centroid, dummies on every
edge, below), and every bench that holds the array simulates its extraction: Magic's netlist
with the parallel units of each group merged into one device (`m` and `mult` both N, so the
kit scales each group's mismatch draw as for N units) and the dummies dropped, written by
`layout/reduce_extraction.py` and checked by signoff against the schematic and Magic's
capacitance.

![DAC unit array, drawn by layout/escdrv_dac_array.py](doc/dac_array_layout.png)

Each DAC group is a set of low-Vt PMOS units (2 um x 16 um) behind always-biased low-Vt
cascodes, one 0.5 um finger a unit as in the reference cascode. Each prescaler unit is two
4 um x 20 um NMOS in series on one gate, with a substrate tap strip beside every column. A low-Vt NMOS cuts each group
from its output, and an off group's cascode drain is parked at VDD, so the off NMOS sees a
negative gate-source voltage and leaks nothing at 125 C. The cascode bias follows the unit
current through a copy of four units.

Each driver's nine slices drain into one PMOS and one NMOS output mirror with B = 2, so the
limit is the same multiple of ITAIL whichever slices conduct, and a slice is switched in its
common source. Near the Q 100 lock code that multiple is 1.02 to 1.31 times B (failure note
72). The
only devices with a source or drain on LC1 or LC2 are regular-threshold switches: the output
PMOS switch in an n-well that follows the higher of VDD and the pin, the output NMOS switch in
an isolated p-well on deep n-well that follows the lower of VSS and the pin, and the
rectifier's switches in the same wells. `escdrv_pinwell`, one for each pin, makes those wells
and the switch gates PON and PONB. While EN is high PON sits at VDD and PONB at VSS; while EN
is low, or without supply, the gates sit at their own wells and every switch is open, so an
unsupplied escdrv does not load a coupled tank ("LC Oscillator Driver for Safety Critical
Applications", section 8). The input pairs keep their gates on the pins, which carries no dc
current.

The array's gate line VGP is driven by a reference amplifier in `escdrv_dac`. It holds the
drain of the reference cascode and the drains of the prescaler units at the prescaler's own
gate voltage, so the reference units sit at the output units' drain voltage at every D and
corner, and it absorbs the charge that the groups kick into VGP when EN connects them. Two
small comparators on the amplifier's input switch a weak pull-up or pull-down onto VGP while
the error is large, for example after the code changes, and are off at balance.

## 2 Application circuit

The tank is the classical configuration of "LC Oscillator Driver for Safety Critical
Applications", section 2: the coil (10 uH and its series resistance) between LC1 and LC2, and
one 316 pF capacitor from each pin to VSS, so 158 pF in series tune it to 4.0 MHz. The two
capacitors to VSS are required, because they close the tank common-mode loop through both
drivers. With 158 pF across the coil instead, that loop has 45 to 54 deg of phase margin with
the new output stage, against 10 deg at tt and none at slow before it (stretch row
cmloop_floating_pm); that configuration is still not supported, because nothing else was run
on it. The benches add 5 pF a pin for pad, ESD and board.

With EN low the pins are released: the drivers' and the rectifier's switches open, and the
pins see 1.45 Mohm across them and 0.66 pF each of the IP at tt (unsupplied bench); the
rectifier's midpoint pair, 1 Mohm a side, puts 2 Mohm of that across the pins. The same holds
without supply, with VDD open or held at 0 V, for pins between -1.0 and +1.0 V, which is what
a dead escdrv sees in a redundant system where a live escdrv drives a coupled coil. With the ground open instead (VSS open,
VDD supplied) the core floats up to VDD and the pins draw the same 1 uA at +-1 V, once at tt
(`make lost-ground`, recorded in doc/lost_ground.rst); it has no limit and no sign-off row.

## 3 Results

The table below gives every row at the four corners of the specification's range, with the
worst of 30 mismatch samples where the row has them. Every figure comes from the `signoff run`
of `.ci/run` on a clean clone with an empty HOME on 21 December 2026 at commit 6b8d583
(section 7). Transistor rows are on the schematic of every block but the DAC unit array, which
is extracted from its layout (tagged "extracted"). Model rows come from the Python loop model
in `model/`, whose parameters come from block simulations at the same corner. "tt" is 1.8 V
and 27 C, "slow" ss at 1.62 V and -40 C with high resistors and capacitors, "hot" ss at 1.62 V
and 125 C with high ones, "fast" ff at 1.98 V and 125 C with low ones. The datasheet
(doc/datasheet.rst) gives the same figures as electrical characteristics. The CI run at commit
e8287a0, with the same circuits and benches, gave the same figures to every printed digit,
but stopped on a configuration error before it ran the dual bench.

| row | limit | tt | slow | hot | fast | status |
|---|---|---|---|---|---|---|
| function, Q 5 (function_tt at tt) | 8 % | 3.21 % (code 121) | 2.90 % (122) | 3.97 % (123) | 2.66 % (120) | met |
| function, Q 100 (function_tt at tt) | 8 % | 1.19 % (code 53) | 0.27 % (53) | 0.43 % (54) | 1.93 % (49) | met |
| supply_current, Q 100 | 300 uA | 163.4 uA | | | | met |
| startup, Q 5 / Q 100, START 127 driven 1 us before EN (extracted) | 10 us | 1.01 / 0.80 us | 0.85 / 0.56 us | 2.02 / 1.41 us | 1.50 / 1.06 us | met |
| tail_settle, Q 5 / Q 100, as startup (extracted, project row) | 1.5 us | 0.005 / 0.005 us | 0.004 / 0.004 us | 0.36 / 0.36 us | 0.007 / 0.007 us | met |
| refbuf_pm | 50 deg | 59.8 deg | 64.6 deg | 60.1 deg | 55.9 deg | met |
| dac_step_min, 30 samples (extracted) | 1.5 % | 2.41 % | 2.21 % | 2.54 % | 2.56 % | met |
| dac_step_max, 30 samples (extracted) | 8 % | 6.43 % | 6.47 % | 6.41 % | 6.39 % | met |
| dac_nominal_min (extracted, project row) | 3.0 % | 3.21 % | 3.19 % | 3.22 % | 3.21 % | met |
| dac_nominal_max (extracted, project row) | 6.5 % | 6.25 % | 6.25 % | 6.25 % | 6.25 % | met |
| dac_off_leak (extracted, project row) | 1 % of a unit | 0.0004 % | 0.0000005 % | 0.024 % | 0.192 % | met |
| dacref_pm (extracted, project row) | 50 deg | 62.1 deg | 60.5 deg | 63.6 deg | 57.1 deg | met |
| amplitude, model, at -40 / 125 C | 8 % | 3.59 / 4.86 % | 4.47 / 4.49 % | as slow | 4.70 / 4.81 % | met |
| amplitude_untrimmed, model, at -40 / 125 C (stretch) | | 3.59 / 4.86 % | 4.47 / 4.49 % | as slow | 4.70 / 4.81 % | reported |
| agreement, model against transistors | 5 % | 1.05 % | 0.76 % | 1.07 % | 1.90 % | met |
| hunting, model (stretch) | 1 change in 100 | 0.1 | 0 | 0 | 0 | met |
| model_window_margin, model (project row, tt only) | above 0 | 1.91 % | | | | met |
| window_drift, at -40 / 125 C (project row) | -1.0 to +1.0 % | +0.25 / +0.10 % | -0.33 / +0.08 % | -0.33 / +0.08 % | +0.18 / +0.28 % | met |
| window_margin, Q 5 / Q 100 (project row) | above 0 | 4.91 / 3.04 % | 5.31 / 2.98 % | 5.51 / 2.78 % | 4.36 / 1.79 % | met |
| cmloop_pm (project row) | 50 deg | 87.7 deg | 88.0 deg | 87.9 deg | 87.6 deg | met |
| cmloop_floating_pm (stretch) | | 48.1 deg | 48.3 deg | 45.4 deg | 53.9 deg | reported |
| wcmp_servo_pm (project row) | 50 deg | 90.4 deg | 104.5 deg | 90.1 deg | 77.7 deg | met |
| wcmp_vrefbuf_pm (project row) | 50 deg | 74.3 deg | 82.0 deg | 78.6 deg | 68.0 deg | met |
| wcmp_vi_pm (project row) | 50 deg | 70.6 deg | 72.4 deg | 73.0 deg | 71.4 deg | met |
| wcmp_width_err, 3 sigma of 30 samples (project row) | 0.85 % | 0.66 % | 0.63 % | 0.69 % | 0.75 % | met |
| slice_step, 30 samples (project row) | 0.5 % | 0.24 % | 0.35 % | 0.39 % | 0.35 % | met |
| q5_lock_code (project row) | code 122 | 121 | 122 | 123 | 120 | pending at hot |
| driver_lag, ITAIL 10 uA (project row) | 10 deg | 12.6 deg | 10.06 deg | 16.2 deg | 15.6 deg | pending |
| driver_range, code 127 (project row) | 3 % | 2.02 % | 1.77 % | 4.49 % | 2.59 % | pending at hot |
| unsupplied_pin_low_ua, pins within +-0.3 V (project row) | 0.6 uA | 0.30 uA | 0.28 uA | 0.26 uA | 0.36 uA | met |
| unsupplied_pin_ua, pins within +-1.0 V (project row) | 2 uA | 1.00 uA | 0.94 uA | 0.87 uA | 1.21 uA | met |
| off_load_mohm, EN low (project row) | 1 Mohm | 1.45 Mohm | 8.46 Mohm | 1.75 Mohm | 1.66 Mohm | met |
| unsupplied_load_mohm, 1.2 Vpp (project row) | 1 Mohm | 1.89 Mohm | 2.12 Mohm | 1.89 Mohm | 1.29 Mohm | met |
| unsupplied_load_4vpp_mohm, 4 Vpp (stretch) | | 1.65 Mohm | 1.91 Mohm | 1.77 Mohm | 1.04 Mohm | reported |
| prescale_ratio, sigma of 30 samples, array alone (extracted, project row) | 0.3 % | 0.188 % | 0.225 % | 0.152 % | 0.153 % | met |
| prescale_nominal, array alone (extracted, project row) | 0.1 % | below 1e-6 % | below 1e-6 % | below 1e-6 % | below 1e-6 % | met |
| logic_bench, logic_reset (Icarus) | 0 | 0 failures, 0 unknown outputs | | | | met |
| flow_violations, flow_slack_slow, flow_slack_fast (OpenROAD, 5 % derate) | 0, above 0 | 0; 0.671 ns slow; 0.213 ns fast | | | | met |

The amplitude rows are not run at hot, because at -40 and 125 C the hot corner repeats the
slow corner's two runs exactly. escdrv_dac_array ends SIGNOFF PASS. escdrv ends SIGNOFF OPEN,
so it is not signed off: the rows that fail are in `signoff/pending`, which `.ci/run`
prints, and they are three project rows of the output stage:

- q5_lock_code at hot. The whole circuit at Q 5 comes down from code 125 and holds code 123 at
  +3.97 %, where code 122 gives 1.211 Vpp; code 123 lies 0.5 % inside the window's top. Three
  changes to the driver were tried and none was kept (failure note 70).
- driver_range at hot. With the pin at VMID + 0.33 V at 1.62 V and 125 C, the output cascode
  runs in triode and the source limit falls 4.5 % (failure notes 60 and 70).
- driver_lag at every corner. The shared output mirrors see the whole 25:1 range of the tail
  current, and the mirror nodes near lock carry the gates sized for full scale at 1.62 V; four
  sizings are recorded (failure note 60).

The figure below shows the Q 5 run at tt of the CI run at commit d2759aa, before the new
output stage: the tank envelope and the code, which falls from the start code 123 to 122 and
holds there. The run at commit 6b8d583 falls from 123 through 122 to 121 and holds there.

![Regulation at Q 5, tt](doc/regulation_tt_q5.png)

Six planted faults are caught in that run, each a patch that signoff applies to a copy: the
refbuf Miller capacitor at a tenth (refbuf_pm), a half-width prescaler unit drawn in the array
and its schematic, twice (prescale_nominal on the array alone, and model_window_margin), an
open unit drain in the layout (lvs), a code that wraps from 127 to 0 in the logic
(logic_bench), and the body of the output NMOS switch tied to VSS instead of its isolated
p-well (unsupplied_pin_ua). DRC shows no error in either deck and LVS matches, on 534 devices
and 31 ports.

### What the new output stage changed

The run before is the CI run at commit 235039b, with an output mirror in each of the nine
slices of each driver and no pin wells; the run after is the one above. Every row of the
table was run in both but the nine project rows of the output stage, which are new.

| row | before (235039b): tt / slow / hot / fast | after (6b8d583) | cause |
|---|---|---|---|
| function, Q 5 | 2.12 % (122) / 0.86 % (125) / 0.36 % (126) / 4.89 % (122) | 3.21 % (121) / 2.90 % (122) / 3.97 % (123) / 2.66 % (120) | the limit at code 127 now moves by at most 1.8 % at slow and 4.5 % at hot with the pin swing (driver_range), so slow and hot hold three codes lower |
| function, Q 100 | 1.03 % (52) / 2.07 % (52) / 2.07 % (53) / 0.92 % (53) | 1.19 % (53) / 0.27 % (53) / 0.43 % (54) / 1.93 % (49) | the limit near lock is 1.08 / 1.02 / 1.11 / 1.31 times B ITAIL (failure note 72), so fast locks four codes lower; the start now climbs from 7 % under the window (failure note 64) |
| supply_current, Q 100 | 159.2 uA (code 52) | 163.4 uA (code 53) | one code higher; at code 51 with the pins at rest the core draws 159.0 uA before and 160.5 uA after, and 80.8 and 78.7 uA with EN low (a hand run at tt of the unsupplied bench's powered core) |
| startup, Q 5 / Q 100 | 2.29 / 1.93, 2.81 / 2.42, 3.22 / 2.57, 2.16 / 1.70 us | 1.01 / 0.80, 0.85 / 0.56, 2.02 / 1.41, 1.50 / 1.06 us | not analysed |
| tail_settle | at most 1.08 us (hot) | at most 0.36 us (hot) | not analysed |
| refbuf_pm | 58.2 / 63.4 / 58.8 / 54.1 deg | 59.8 / 64.6 / 60.1 / 55.9 deg | the new drivers, rectifier and pin wells in the bench; not analysed further |
| dac rows, dacref_pm | dac_step_min 2.41 / 2.21 / 2.55 / 2.56 %, dac_step_max 6.42 / 6.47 / 6.41 / 6.39 %, dac_nominal_min 3.22 / 3.19 / 3.22 / 3.22 %, dac_off_leak 0.0002 / 0.0000005 / 0.019 / 0.112 %, dacref_pm 62.3 / 60.8 / 63.8 / 57.1 deg | 2.41 / 2.21 / 2.54 / 2.56 %, 6.43 / 6.47 / 6.41 / 6.39 %, 3.21 / 3.19 / 3.22 / 3.21 %, 0.0004 / 0.0000005 / 0.024 / 0.192 %, 62.1 / 60.5 / 63.6 / 57.1 deg; dac_nominal_max 6.25 % at every corner in both | the DAC's load, the driver input, has a tail mirror three times wider (failure note 61); it is the only change in those benches |
| amplitude, model, at -40 / 125 C | 4.34 / 4.58, 4.88 / 4.03, 3.05 / 4.45 % (tt, slow, fast) | 3.59 / 4.86, 4.47 / 4.49, 4.70 / 4.81 % | the model's driver and detector are fitted to the new blocks at each corner |
| agreement | 1.34 / 1.19 / 0.60 / 1.10 % | 1.05 / 0.76 / 1.07 / 1.90 % | as amplitude |
| hunting | 0 / 0.1 / 0 / 0 | 0.1 / 0 / 0 / 0 | as amplitude |
| model_window_margin | 2.15 % | 1.91 % | as amplitude |
| window_drift, at -40 / 125 C | -0.10 / +0.13, -0.20 / +0.05, as slow, +0.20 / +0.20 % | +0.25 / +0.10, -0.33 / +0.08, as slow, +0.18 / +0.28 % | the rectifier's switches in the pin wells and its p-well tied to VMID (failure note 63) |
| window_margin, Q 5 / Q 100 | 5.71 / 3.06, 6.81 / 2.72, 7.14 / 2.44, 5.20 / 2.57 % | 4.91 / 3.04, 5.31 / 2.98, 5.51 / 2.78, 4.36 / 1.79 % | the steps near lock at Q 5 no longer compress, so the largest is larger (3.5 to 4.6 % against 1.9 to 3.8 %, the window less the margin) |
| cmloop_pm | 84.5 / 82.1 / 84.8 / 84.1 deg | 87.7 / 88.0 / 87.9 / 87.6 deg | the new drivers, rectifier and pin wells in the bench; not analysed further |
| cmloop_floating_pm (stretch) | 10.4 / -5.1 / 2.0 / 16.4 deg | 48.1 / 48.3 / 45.4 / 53.9 deg | as cmloop_pm |
| wcmp rows, prescale rows, logic and flow rows | | equal to the printed digit | no part of the output stage |

Powered, the pins gain 1.15 pF each at tt with EN high (2.33 to 3.48 pF, which includes the
drivers' phase lag read as capacitance) and 0.03 pF with EN low (0.64 to 0.66 pF), from the
same hand runs.

The loop model (`model/`) holds the tank, the DAC's currents per code, the driver pair as a
soft-limited transconductor, the detector's gain, offset, filter and noise, the window per TRIM
and the logic's loop from EN to lock. The model bench simulates the blocks at its corner and
temperature through signoff's netlists, fits the model's parameters, and runs nine Q from 5 to
100 from code 127 and from code 16, trimmed and at TRIM 16, then 1000 updates of steady state
with seeded detector noise. One transistor run of the whole circuit at the code nearest
1.2 Vpp at Q 20 checks it (agreement). The drivers' in-phase current at 4 MHz is 1 to 5 %
below their static curve's, so the bench measures it in a 4 MHz run and scales the limit by it
(failure note 42). `make model-lock` draws the lock from code 127 and the held amplitude
against Q (doc/model_lock.png, doc/model_amplitude_tt.png), and the longer transistor sweeps
(`make sweeps`, doc/transistor_sweeps.rst) sit beside the model's figures at the same points;
both were last run before the new output stage and were not run again.

The window is trimmed at 27 C and 1.8 V with EN high and the code held at 0 (START 0 with RST_N
low), so that the drivers carry no current, and a 1.2 Vpp, 4 MHz sine fed to the pins through
50 ohm. With EN low the rectifier's switches are open and the detector reads no amplitude. At a
high code the drivers add their current to the source and the trim sets the window high. The
trim bench places the detector alone, without drivers, which stands for the chip at code 0. It
reads the detector settled, with both filter sections started near their level and read 32 to
40 us later (failure note 44). TRIM is 16 at every corner, and the window centre stays within
0.33 % of its trim point at every corner and at -40 and 125 C (window_drift).

The top bench's start search brackets the window's edge with two adjacent measured codes and
fails after eight calibration phases (failure note 46). At Q 100 it climbs from one code
below the edge estimated 7 % under the window, and at Q 5 it comes down from one code above
the first code measured above the window, or 127 (failure note 64). Each regulation run ends
at the first update after which it holds a code and has shown a step between adjacent codes
(failure note 47). The code sequences of the CI run were 123 122 121 and 51 52 53 at tt,
124 123 122 and 51 52 53 at slow, 125 124 123 and 52 53 54 at hot, and 122 121 120 and 48 49
at fast, at Q 5 and Q 100.

The array's gate line VGP is held by the reference amplifier (section 1), so the EN edge no
longer delays the tail: it settles within 0.36 us, and start-up takes at most 2.02 us at the
four corners. The startup bench drives START 127 through the logic from the start of its run
and raises EN 1 us later, while the DAC's gate line may still be settling, so both rows hold
for that timing. A code loaded longer before EN was not run as a row.

The crossed corners (ff at 1.62 V and 125 C, ff at 1.98 V and -40 C, and ss and ff with their
passives at the opposite extreme) are run by `make crossed`, which includes the startup and
top benches, and recorded in doc/crossed_corners.rst. They were last run before the new
output stage (start-up 1.45 to 2.63 us, tail within 1.10 us, every row met, the closest the
whole circuit at ff with high passives and Q 5 at +7.28 %) and were not run again.

## 4 Use

The benches need ngspice with d_cosim, Icarus Verilog, the sky130A PDK and signoff (section 5).
`make demo` and `make test` first run `make setup`, which installs the Python packages of
requirements.txt with pip and stops if a simulator or signoff is missing, so these two
commands are the whole set-up on a fresh machine:

```
make demo     # whole circuit at typical, Q 20: code sequence, amplitude, supply current, build/demo.png
make test     # every test, then signoff run on every configuration in signoff/
```

`make demo` shows the bench's progress while it runs and exits 0 only if the bench finished and
the plot was written.

`make -j 3 sweeps` runs the top bench at tt for Q 5, 10, 20, 50 and 100 at 27 C and for Q 5 and
100 at -40 C and 125 C, one signoff command a run, and prints their figures with
`scripts/sweep_table.py` (doc/transistor_sweeps.rst). `make plots` runs the dac bench with 30
samples at tt, slow, hot and fast and the startup bench at Q 5 and 100, and draws the DAC step,
start-up and supply current plots in doc/ from those runs and the sweep runs. Both stay outside
CI, and the sweeps take about an hour of CPU time.

`make dac`, `make startup`, `make refbuf`, `make cmloop`, `make top`, `make gmdrv_char`,
`make slice_step`, `make det_char`, `make wcmp_loop`, `make wcmp_window`, `make window_drift`,
`make dacref_loop`, `make unsupplied` and `make dual` run one bench at one corner (`CORNER=tt`
by default). `make lost-ground` runs the core with its ground open once at tt
(doc/lost_ground.rst); it stays outside CI. `make layout` draws the array into build/layout and writes its
merged extraction there (`make array-netlist` alone does the latter), and `make crossed`
runs the block benches and the startup and top benches at the crossed corners. `make logic` runs the logic's self-checking
testbench and reset test in Icarus, the same command as the bench logic of signoff, and
`make flow` takes `escdrv_ctrl` through the OpenROAD flow into build/flow, as the bench flow
does. `make model-lock` runs the model bench at tt and its two temperatures and writes the
lock table and the model's plots in doc/; it stays outside CI.

## 5 Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every bench |
| Icarus Verilog | the logic in d_cosim, its self-checking testbench and its reset test |
| OpenROAD flow scripts, Yosys, OpenROAD | the logic's flow on sky130hd, its slack at slow and fast |
| sky130A PDK | device models, resistors and MIM capacitors |
| Python 3 with NumPy and pytest | command benches, measurements and their tests |
| matplotlib | the demo plot, the layout picture and the datasheet plots |
| GNU time | CPU time of each sweep run |
| KLayout (Python module) | draws the DAC unit array |
| Magic and Netgen | extraction and LVS of the array, run by signoff |

`.ci/run` installs make where it is missing and calls `make test`, whose set-up step installs
the Python packages.

## 6 Block figures

The figures below come from each block's own bench at tt, on the schematic with the DAC
array extracted: the CI run at commit 6b8d583 where the bench has a row, and
`signoff sim signoff/escdrv.toml det_char --corner tt` at the same circuits for the detector,
which no row runs.

| block | bench | figures |
|---|---|---|
| escdrv_gmdrv | gmdrv_char | limit / (2 I_TAIL) 1.079 at 10 uA (sink 1.084, source 1.074) and 1.032 at 250 uA (sink 1.018, source 1.047); Gm 5.48 mS at code 127; V0 82.4 mV near lock; lag at 4 MHz 12.6 deg at 10 uA and 1.5 deg at full scale; output resistance 663 kohm at 10 uA; limit at code 127 within 2.02 % with the pins at VMID +- 0.33 V; 0.07 nA into the pin with EN low; output 0.72 pF and input 0.19 pF at 4 MHz; 27.8 uA supply at 10 uA |
| escdrv_gmdrv | slice_step | limit over 2 I_TAIL changes by at most 0.24 % at the slice switches (30 samples) |
| escdrv_pinwell, with the core | unsupplied | unsupplied, pins opposite: 0.30 uA at +-0.3 V and 1.00 uA at +-1.0 V with VDD open or at 0 V, under 0.1 nA with the pins at the same voltage; an open VDD rises by 30 uV; EN low and powered: 1.45 Mohm across the pins, 0.66 pF a pin |
| escdrv_rect, escdrv_wcmp | det_char | VDET - VREF 189.8 mV at 1.2 Vpp; window 8.98 % centred at 1.206 Vpp; 1.04 % a TRIM step; 0.024 mV ripple; 29.6 uA for both |
| escdrv_dac | dac | 2.05 uA at code 16 (2.01 uA slow, 2.03 uA hot, 2.10 uA fast); ITAIL diode 0.45 to 0.68 V over codes 16 to 127, against 0.49 to 0.78 V before the driver input's tail mirror was widened |
| escdrv_dac, reference amplifier | dacref_loop | phase margin 62.1 deg at code 127 and 75.5 deg at code 16 with EN high, 74.5 and 67.2 deg with EN low; crossing 1.13 MHz at code 127; adds 3.9 uA with EN low and about 15 uA with EN high (transients of the DAC alone) |
| escdrv_dac_array | dac_array | 205.60 um x 229.24 um; every group's centroid on the array centre but AF0 and BF0 (2.85 um) and PFIX and P0 (2.70 um), from layout/escdrv_dac_array.py |

## 7 Run time

The table below gives the CPU time (user and system) of one run of each bench and its runs in
one whole `signoff run` of both configurations at four corners, faults included. After the CI
run at commit 6b8d583, every bench of escdrv was timed again as lone `signoff sim` runs of one
corner each, four at a time on the 8-core machine (21 December 2026); those figures include
signoff's own set-up of a few seconds a run. The benches with 30 samples (dac, wcmp_window,
slice_step) were timed from the folders of those runs with ngspice alone, on the nominal run
and two samples, and the worst is taken for all their runs. dacref_loop and wcmp_loop were
timed at tt and fast only, and the larger is taken at every corner. flow, logic and dac_array
were not run again, because nothing they simulate changed; their figures come from the table
at commit d2759aa. Netlisting, extraction, DRC and LVS are left out; `.ci/run` prints the CPU
time of everything it ran.

| bench | CPU of one run, tt / slow / hot / fast | runs | product |
|---|---|---|---|
| top | Q 5: 308 / 296 / 197 / 205 s; Q 100: 298 / 312 / 302 / 244 s | 8 | 36.0 min |
| model | 106 s at 27 C, 110 s at -40 C, 96 s at 125 C (tt); 104 / 90 s (slow, -40 / 125 C); 91 s (hot); 115 / 222 s (fast, 125 / -40 C) | 10 + 1 (fault) | 21.0 min |
| startup | Q 5: 121 / 164 / 105 / 113 s; Q 100: 118 / 160 / 116 / 120 s | 8 | 17.0 min |
| wcmp_window | 6.6 s at most | 4 x 30 | 13.2 min |
| dac | 4.3 s at most | 4 x 31 | 8.9 min |
| dual | both amplitudes: 130 / 110 / 70 / 202 s | 8 | 8.5 min |
| window_drift | 42.5 / 43.7 / 41.8 / 63.3 s at -40 C; 40.4 / 44.0 / 39.4 / 45.6 s at 125 C | 8 | 6.0 min |
| unsupplied | 56.1 / 46.9 / 25.6 / 29.5 s | 4 + 4 (fault) | 5.3 min |
| slice_step | 1.9 s at most | 4 x 30 | 3.8 min |
| flow | 200 s | 1 | 3.3 min |
| refbuf | 20.0 / 23.6 / 19.8 / 15.8 s | 4 + 4 (fault) | 2.6 min |
| cmloop | 21.2 / 29.2 / 20.4 / 21.0 s | 4 | 1.5 min |
| dac_array | 0.9 s at most | 4 x 31 + 4 (fault) | 1.5 min |
| dacref_loop | 13.3 s at most | 4 | 0.9 min |
| gmdrv_char | 7.0 / 7.2 / 7.8 / 6.5 s | 4 | 0.5 min |
| wcmp_loop | 6.9 s at most | 4 | 0.5 min |
| logic | 8.4 s | 1 + 1 (fault) | 0.3 min |
| total | | | 131 min |

signoff runs the model bench at tt at 27, -40 and 125 C, at slow and fast at their own
temperature twice (the amplitude rows' temperatures include it) and at the other extreme
once, and at hot at 125 C only. Its run at fast and -40 C takes 222 s, because the DAC sweep
inside it needs gmin stepping there: the dc guesses of the shared DAC circuit are taken at
slow. The dual bench takes longest at fast, where the operating point at 4 Vpp falls back
to a 40 us transient (failure note 71): its two runs there take 202 s, so at least one
exceeds its budget of 2 CPU minutes a run; at tt, slow and hot the two runs together take
70 to 130 s. The total is within the bound of 180 CPU minutes, and the new benches (dual,
unsupplied, slice_step, gmdrv_char) add 18.1 minutes to it, while the top and start-up runs
of the new output stage take 9 minutes less than before. The top run meets its own budget of
6 CPU minutes at Q 100 at every corner, and of 4 minutes at Q 5 at hot and fast only: every
run but fast at Q 100 needs three updates (failure note 47).

The last whole CI run (`.ci/run` on a clean clone beside a copy of ../shared, with an empty
HOME, at commit 6b8d583 on 21 December 2026) took 1332 s on 8 cores, and its own count of CPU
time, everything included, was 156.8 min user and 3.1 min system. That is more than the
table's 131 minutes, because signoff ran about eight simulations at a time on the eight cores,
which made each run slower than alone, and because it includes the extraction, DRC, LVS,
netlisting and the tests.

The top and start-up benches set `xtrtol=7`, because ngspice otherwise forces trtol to 1 for
XSPICE parts and triples the time points of the tank.

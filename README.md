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
limit is B ITAIL whichever slices conduct, and a slice is switched in its common source. The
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
drivers. With 158 pF across the coil instead, that loop has 10 deg of phase margin at tt and
is unstable at slow (stretch row cmloop_floating_pm). The benches add 5 pF a pin for pad,
ESD and board.

With EN low the pins are released: the drivers' and the rectifier's switches open, and the
pins see 1.45 Mohm across them and 0.66 pF each of the IP at tt (unsupplied bench); the
rectifier's midpoint pair, 1 Mohm a side, puts 2 Mohm of that across the pins. The same holds without supply, with VDD open or
held at 0 V, for pins between -1.0 and +1.0 V, which is what a dead escdrv sees in a redundant
system where a live escdrv drives a coupled coil. With the ground open instead (VSS open,
VDD supplied) the core floats up to VDD and the pins draw the same 1 uA at +-1 V, once at tt
(`make lost-ground`, recorded in doc/lost_ground.rst); it has no limit and no sign-off row.

## 3 Results

The table below gives every row at the four corners of the specification's range, with the
worst of 30 mismatch samples where the row has them. Every figure comes from the `signoff run`
of `.ci/run` on a clean clone with an empty HOME on 20 December 2026 at commit 235039b
(section 7). Transistor rows are on the schematic of every block but the DAC unit array, which
is extracted from its layout (tagged "extracted"). Model rows come from the Python loop model
in `model/`, whose parameters come from block simulations at the same corner. "tt" is 1.8 V
and 27 C, "slow" ss at 1.62 V and -40 C with high resistors and capacitors, "hot" ss at 1.62 V
and 125 C with high ones, "fast" ff at 1.98 V and 125 C with low ones. The datasheet
(doc/datasheet.rst) gives the same figures as electrical characteristics. An earlier CI run
at commit d2759aa, with the same circuits and benches but the window width row at tt only,
gave the same figures to every printed digit, and the plots below come from it.

| row | limit | tt | slow | hot | fast | status |
|---|---|---|---|---|---|---|
| function, Q 5 (function_tt at tt) | 8 % | 2.12 % (code 122) | 0.86 % (125) | 0.36 % (126) | 4.89 % (122) | met |
| function, Q 100 (function_tt at tt) | 8 % | 1.03 % (code 52) | 2.07 % (52) | 2.07 % (53) | 0.92 % (53) | met |
| supply_current, Q 100 | 300 uA | 159.2 uA | | | | met |
| startup, Q 5 / Q 100 (extracted) | 10 us | 2.29 / 1.93 us | 2.81 / 2.42 us | 3.22 / 2.57 us | 2.16 / 1.70 us | met |
| tail_settle, Q 5 / Q 100 (extracted, project row) | 1.5 us | 0.008 / 0.008 us | 0.003 / 0.003 us | 1.07 / 1.08 us | 0.64 / 0.63 us | met |
| refbuf_pm | 50 deg | 58.2 deg | 63.4 deg | 58.8 deg | 54.1 deg | met |
| dac_step_min, 30 samples (extracted) | 1.5 % | 2.41 % | 2.21 % | 2.55 % | 2.56 % | met |
| dac_step_max, 30 samples (extracted) | 8 % | 6.42 % | 6.47 % | 6.41 % | 6.39 % | met |
| dac_nominal_min (extracted, project row) | 3.0 % | 3.22 % | 3.19 % | 3.22 % | 3.22 % | met |
| dac_nominal_max (extracted, project row) | 6.5 % | 6.25 % | 6.25 % | 6.25 % | 6.25 % | met |
| dac_off_leak (extracted, project row) | 1 % of a unit | 0.0002 % | 0.0000005 % | 0.019 % | 0.112 % | met |
| dacref_pm (extracted, project row) | 50 deg | 62.3 deg | 60.8 deg | 63.8 deg | 57.1 deg | met |
| amplitude, model, at -40 / 125 C | 8 % | 4.34 / 4.58 % | 4.88 / 4.03 % | as slow | 3.05 / 4.45 % | met |
| amplitude_untrimmed, model, at -40 / 125 C (stretch) | | 4.34 / 4.58 % | 4.88 / 4.03 % | as slow | 3.05 / 4.45 % | reported |
| agreement, model against transistors | 5 % | 1.34 % | 1.19 % | 0.60 % | 1.10 % | met |
| hunting, model (stretch) | 1 change in 100 | 0 | 0.1 | 0 | 0 | met |
| model_window_margin, model (project row, tt only) | above 0 | 2.15 % | | | | met |
| window_drift, at -40 / 125 C (project row) | -1.0 to +1.0 % | -0.10 / +0.13 % | -0.20 / +0.05 % | -0.20 / +0.05 % | +0.20 / +0.20 % | met |
| window_margin, Q 5 / Q 100 (project row) | above 0 | 5.71 / 3.06 % | 6.81 / 2.72 % | 7.14 / 2.44 % | 5.20 / 2.57 % | met |
| cmloop_pm (project row) | 50 deg | 84.5 deg | 82.1 deg | 84.8 deg | 84.1 deg | met |
| cmloop_floating_pm (stretch) | | 10.4 deg | -5.1 deg | 2.0 deg | 16.4 deg | reported |
| wcmp_servo_pm (project row) | 50 deg | 90.4 deg | 104.5 deg | 90.1 deg | 77.7 deg | met |
| wcmp_vrefbuf_pm (project row) | 50 deg | 74.3 deg | 82.0 deg | 78.6 deg | 68.0 deg | met |
| wcmp_vi_pm (project row) | 50 deg | 70.6 deg | 72.4 deg | 73.0 deg | 71.4 deg | met |
| wcmp_width_err, 3 sigma of 30 samples (project row) | 0.85 % | 0.66 % | 0.63 % | 0.69 % | 0.75 % | met |
| prescale_ratio, sigma of 30 samples, array alone (extracted, project row) | 0.3 % | 0.188 % | 0.225 % | 0.152 % | 0.153 % | met |
| prescale_nominal, array alone (extracted, project row) | 0.1 % | below 1e-6 % | below 1e-6 % | below 1e-6 % | below 1e-6 % | met |
| logic_bench, logic_reset (Icarus) | 0 | 0 failures, 0 unknown outputs | | | | met |
| flow_violations, flow_slack_slow, flow_slack_fast (OpenROAD, 5 % derate) | 0, above 0 | 0; 0.671 ns slow; 0.213 ns fast | | | | met |

The amplitude rows are not run at hot, because at -40 and 125 C the hot corner repeats the
slow corner's two runs exactly. Both configurations end SIGNOFF PASS, and `signoff/pending`
holds only the output stage of the dual-coil mode and its planted fault, which are not built
yet. The figure below shows the Q 5 run at tt: the tank envelope and the code, which falls
from the start code 123 to 122 and holds there.

![Regulation at Q 5, tt](doc/regulation_tt_q5.png)

Five planted faults are caught in that run, each a patch that signoff applies to a copy: the
refbuf Miller capacitor at a tenth (refbuf_pm, 16.3 deg at fast), a half-width prescaler unit
drawn in the array and its schematic, twice (prescale_nominal on the array alone, 52.6 to
55.3 %, and model_window_margin, where the model's largest amplitude step became -15.3 % of
the window), an open unit drain in the layout (lvs), and a code that wraps from 127 to 0 in
the logic (logic_bench, 8256 failures). DRC shows no error in either deck and LVS matches, on
534 devices and 31 ports.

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
(`make sweeps`, doc/transistor_sweeps.rst) sit beside the model's figures at the same points.

The trim reads the detector settled, with both filter sections started near their level and
read 32 to 40 us later. The earlier reading at 16 to 20 us lay 0.7 % low at tt and 2.1 % low at
ss, so the trim picked TRIM 15 and 14 where the settled reading gives 16, and the model's loop
rested up to 2.5 % below the target (failure note 44). TRIM is now 16 at every corner, and
the window centre stays within 0.2 % of its trim point at every corner and at -40 and 125 C
(window_drift).

The top bench's start search brackets the window's edge with two adjacent measured codes and
fails after eight calibration phases (failure note 46). At Q 100 it climbs from one code
below the edge estimated 4 % under the window (codes 50, 51, 52 at slow), and at Q 5 it comes
down from the first code measured above the window, or 127. Each regulation run ends at the
first update after which it holds a code and has shown a step between adjacent codes
(failure note 47). The code sequences of the CI run were 123 122 and 51 52 at tt, 127 126 125
and 50 51 52 at slow, 127 126 and 51 52 53 at hot, and 123 122 and 51 52 53 at fast, at Q 5
and Q 100. At slow the Q 5 loop still locks at code 125 with the upper step compressed,
because the output mirrors lose headroom at 1.62 V. That belongs to the output stage, which is
not built yet.

The array's gate line VGP is held by the reference amplifier (section 1), so the EN edge no
longer delays the tail: it settles within 1.08 us, and start-up takes at most 3.22 us at the
four corners. Standby current with EN low rises by 3.9 uA at tt (a transient of the DAC alone,
run by hand), and the regulated supply current at Q 100 by 15 uA (144.1 uA in the CI run at
commit 1dfe2eb), for the amplifier's 4 uA tail and its 8:1 push-pull output.

The crossed corners (ff at 1.62 V and 125 C, ff at 1.98 V and -40 C, and ss and ff with their
passives at the opposite extreme) are run by `make crossed`, which now includes the startup
and top benches, and recorded in doc/crossed_corners.rst. Start-up there takes 1.45 to
2.63 us and the tail settles within 1.10 us. Every row that those benches print is met, the
closest being the whole circuit at ff with high passives and Q 5, which held +7.28 %.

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
array extracted (`signoff sim signoff/escdrv.toml BENCH --corner tt`, or the CI run where a
row says so). gmdrv_char and det_char hold no part of the DAC, and their figures come from
runs before the array's last change.

| block | bench | figures |
|---|---|---|
| escdrv_gmdrv | gmdrv_char | limit / (2 I_TAIL) 1.0076 at 10 uA and 1.0068 at 248 uA; Gm 5.54 mS at code 127; V0 77.5 mV near lock; 8.3 deg lag at 4 MHz; 27 uA supply at the Q 100 lock point |
| escdrv_rect, escdrv_wcmp | det_char | VDET - VREF 190.3 mV at 1.2 Vpp; window 8.98 % centred at 1.204 Vpp; 1.01 % a TRIM step; 0.025 mV ripple; 27.5 uA for both |
| escdrv_dac | dac | 2.05 uA at code 16 (2.01 uA slow, 2.03 uA hot, 2.10 uA fast); ITAIL diode 0.49 to 0.78 V over codes 16 to 127 (CI run) |
| escdrv_dac, reference amplifier | dacref_loop | phase margin 62.3 deg at code 127 and 75.5 deg at code 16 with EN high, 74.5 and 67.2 deg with EN low; crossing 1.13 MHz at code 127; adds 3.9 uA with EN low and about 15 uA with EN high (transients of the DAC alone) |
| escdrv_dac_array | dac_array | 205.60 um x 229.24 um; every group's centroid on the array centre but AF0 and BF0 (2.85 um) and PFIX and P0 (2.70 um), from layout/escdrv_dac_array.py |

## 7 Run time

The table below gives the CPU time (user and system) of one run of each bench and its runs in
one whole `signoff run` of both configurations at four corners, faults included. The plain
decks were run again from the CI run's folders at commit d2759aa with ngspice alone, four at a
time on the 8-core machine. The command benches (top, startup, model, window_drift, logic,
flow) were timed as lone `signoff sim` runs of one corner each, which include signoff's own
set-up of a few seconds; top ran four at a time, and startup, model and window_drift four
to eight at a time beside other runs, so their figures are on the high side. Where a bench
has samples, the worst of its nominal run and two samples is taken for all its runs.
Netlisting, extraction, DRC and LVS are left out; `.ci/run` prints the CPU time of everything
it ran.

| bench | CPU of one run, tt / slow / hot / fast | runs | product |
|---|---|---|---|
| top | Q 5: 257 / 312 / 189 / 217 s; Q 100: 308 / 411 / 360 / 348 s | 8 | 40.0 min |
| startup | Q 5: 182 / 160 / 174 / 194 s; Q 100: 170 / 162 / 146 / 130 s | 8 | 22.0 min |
| model | 140 s at 27 C, 167 s at -40 C, 117 s at 125 C (tt); 94 / 126 s (slow, -40 / 125 C); 119 s (hot); 74 / 281 s (fast, 125 / -40 C) | 10 + 1 (fault) | 23.7 min |
| wcmp_window | 9.4 s at most | 4 x 30 | 18.8 min |
| dac | 3.7 / 5.1 / 5.7 / 4.8 s | 4 x 31 | 10.0 min |
| refbuf | 28.4 / 35.8 / 28.1 / 29.3 s | 4 + 4 (fault) | 4.1 min |
| window_drift | 28.6 / 22.7 / 23.5 / 36.3 s at -40 C; 26.4 / 22.9 / 22.9 / 28.2 s at 125 C | 8 | 3.5 min |
| flow | 200 s | 1 | 3.3 min |
| cmloop | 31.3 / 45.2 / 39.7 / 32.1 s | 4 | 2.5 min |
| dac_array | 0.9 s at most | 4 x 31 + 4 (fault) | 1.5 min |
| dacref_loop | 8.8 / 9.0 / 8.4 / 11.0 s | 4 | 0.6 min |
| wcmp_loop | 5.1 / 5.1 / 4.1 / 5.8 s | 4 | 0.3 min |
| logic | 8.4 s | 1 + 1 (fault) | 0.3 min |
| total | | | 131 min |

signoff runs the model bench at tt at 27, -40 and 125 C, at slow and fast at their own
temperature twice (the amplitude rows' temperatures include it) and at the other extreme
once, and at hot at 125 C only. Its run at fast and -40 C takes 281 s, because the DAC sweep
inside it needs gmin stepping there: the dc guesses of the shared DAC circuit are taken at
slow. The total is within the budget of 170 CPU minutes and the bound of 180. The top run
meets its own budget of 4 CPU minutes at Q 5 at hot and fast only, and of 6 minutes at
Q 100 at tt and fast: a run that starts two codes below lock (slow and hot at Q 100) or at
code 127 (slow at Q 5) needs three updates, each about 100 s at Q 100 and 50 s at Q 5
(failure note 47).

The last whole CI run (`.ci/run` on a clean clone beside a copy of ../shared, with an empty
HOME, at commit 235039b on 20 December 2026) took 1424 s on 8 cores, and its own count of CPU
time, everything included, was 159.8 min user and 3.1 min system. That is more than the
table's 131 minutes, because signoff ran about eight simulations at a time on the eight cores,
which made each run some 25 to 35 % slower than alone, and because it includes the
extraction, DRC, LVS, netlisting and the tests.

The top and start-up benches set `xtrtol=7`, because ngspice otherwise forces trtol to 1 for
XSPICE parts and triples the time points of the tank.

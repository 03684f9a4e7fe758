#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# top_bench.py : window trim and regulation run of escdrv
# ---------------------------------------------------------------------------
"""Command bench of the whole circuit.

Run by signoff once for each corner and Q, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_Q set. Prints
amp_err_pct, idd_ua, window_margin_pct and the trim and start figures as
"name = number".
"""

import math
import os
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

import escdrv_measure as measure  # noqa: E402
from model.dac import code_bits, table_units  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
TARGET_VPP = 1.2
TRIM_VDD = 1.8
TRIM_TEMP = 27
VWREF = 0.3
COIL_H = 10e-6
OSC_F = 316e-12
PAD_F = 5e-12
FILTER_TAU = 2e-6
UPDATE_CYCLES = 50
# The counter starts on the third clock edge out of reset, after the two
# synchroniser flops of EN, so the first update comes this many edges in.
FIRST_UPDATE_EDGES = 53
HIGH_Q = 20

# A climb at high Q starts one code below lock and a fall at low Q two codes
# above it, or at code 127 where lock lies higher than 125. Three updates
# are simulated.
START_OFFSET_HIGH_Q = -1
START_OFFSET_LOW_Q = 2
UPDATES = 3

# Calibration: the core and tank run at fixed codes without the logic, first
# at a guess from the hard limit. Each phase starts clean at the amplitude
# expected for its code. The rectified tank amplitude is averaged over zero
# crossings 9 to 21 and 21 to 33, and the envelope is extrapolated to its
# settled value, which the detector's gain from a sine at the corner turns
# into VDET - VREF. A phase whose code lies more than one code from the lock
# so found is followed by one next to lock; climbing, the start code itself
# must have been measured below the window.
CALIBRATION_TIME = 4.5e-6
CALIBRATION_PHASES = 4
# The settled estimate of a phase was 3.7 % below the amplitude that the
# regulation run then held at Q 100 and fast, so a climbing start must be
# estimated at least this far below the window's lower edge; where the
# estimate is good, the start lies two codes below lock.
START_MARGIN = 0.04
CROSSINGS = (9, 21, 33)

BLOCKS = ["escdrv_dac.sp", "escdrv_core.sp"]
BENCH_PARTS = ["escdrv_tank.sp"]
CODE_PINS = ["d0", "d1", "d2", "e0", "e1", "e2", "e3"] + [f"f{bit}" for bit in range(7)]
DETECTOR_NODES = {"f1": "xcore.xrect.f1", "vdet": "xcore.vdet", "f2": "xcore.xrect.f2", "vref": "xcore.vref"}
UNIT_A = 0.252e-6


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"[{clock.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def deck_head(title, workdir, with_logic=False):
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'circuits' / name}" for name in BLOCKS]
    lines += [f".include {ROOT / 'benches' / name}" for name in BENCH_PARTS]
    if with_logic:
        logic = (ROOT / "benches" / "escdrv_logic.sp").read_text().replace("$ROOT", str(ROOT))
        path = workdir / "escdrv_logic.sp"
        path.write_text(logic)
        lines.append(f".include {path}")
    return lines


SPICEINIT = "set ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(deck, workdir, name, stop=None):
    """Run a deck in batch mode and return its output.

    With the transient's stop time given, the simulated time that ngspice
    reports is passed on every tenth of the run, so a long run shows how far
    it has got.
    """
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    progress(f"ngspice {name}")
    lines = []
    reported = 0
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", path.name], cwd=workdir,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        for line in process.stdout:
            fields = line.split(":")
            if len(fields) == 2 and fields[0].strip() == "Reference value":
                if stop:
                    done = int(10 * float(fields[1]) / stop)
                    if done > reported:
                        reported = done
                        progress(f"{name}: {10 * done} % of {stop * 1e6:.1f} us")
                continue
            handle.write(line)
            lines.append(line)
        process.wait()
    text = "".join(lines)
    if process.returncode != 0 or "Error" in text or "error:" in text:
        raise BenchError(f"ngspice failed on {path}, see {log}")
    return text


def figure(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise BenchError(f"no figure {name} in the ngspice output")


# ---------------------------------------------------------------------------
# Trim of the window centre at 27 C and 1.8 V
# ---------------------------------------------------------------------------
def detector_signal(workdir, trim_point=True):
    """VDET - VREF and VREF with a 1.2 Vpp, 4 MHz differential input.

    At the trim point the supply and temperature are 1.8 V and 27 C;
    otherwise they are the corner's own.
    """
    vdd = TRIM_VDD if trim_point else float(os.environ["SIGNOFF_VDD"])
    amplitude = TARGET_VPP / 4
    deck = deck_head("detector at the target amplitude", workdir)
    if trim_point:
        deck += [f".param vdd={TRIM_VDD}", f".temp {TRIM_TEMP}"]
    deck += [
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 1u",
        "RREF vdd iref 100Meg",
        "VEN en 0 {vdd}",
        f"V1 s1 0 dc 0 sin({vdd / 2} {amplitude} 4Meg)",
        f"V2 s2 0 dc 0 sin({vdd / 2} {-amplitude} 4Meg)",
        "R1 s1 lc1 50",
        "R2 s2 lc2 50",
        f"CP1 lc1 0 {PAD_F}",
        f"CP2 lc2 0 {PAD_F}",
        "XBIAS vdd 0 iref ib_dac ib_ref ib_rect ib_wcmp escdrv_bias",
        "RDAC vdd ib_dac 1Meg",
        "XREF vdd 0 ib_ref vmid vmid escdrv_refbuf",
        "XRECT vdd 0 en ib_rect lc1 lc2 vdet vref escdrv_rect",
        ".control",
        "set num_threads=1",
    ]
    if trim_point:
        deck.append(f"option temp={TRIM_TEMP}")
    deck += [
        "save v(vdet) v(vref)",
        "tran 5n 20u 0 5n",
        "let vdiff = v(vdet) - v(vref)",
        "meas tran det avg vdiff from=16u to=20u",
        "meas tran ref avg v(vref) from=16u to=20u",
        'echo "vdet_target = $&det"',
        'echo "vref_target = $&ref"',
        ".endc", ".end", ""]
    text = run_ngspice("\n".join(deck), workdir, "trim_detector" if trim_point else "corner_detector")
    return figure(text, "vdet_target"), figure(text, "vref_target")


def window_thresholds(workdir, vdet_target, vref, codes, name="trim_window", trim_point=True):
    """Upper and lower thresholds of the window, in VDET - VREF, per TRIM.

    At the trim point the supply and temperature are 1.8 V and 27 C;
    otherwise they are the corner's own.
    """
    span_low, span_high = 0.7 * vdet_target, 1.3 * vdet_target
    step = 0.0005 * vdet_target
    vdd = TRIM_VDD if trim_point else float(os.environ["SIGNOFF_VDD"])
    deck = deck_head("window thresholds against TRIM", workdir)
    if trim_point:
        deck += [f".param vdd={TRIM_VDD}", f".temp {TRIM_TEMP}"]
    deck += [
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 1u",
        "RREF vdd iref 100Meg",
        "VEN en 0 {vdd}",
        f"VWREF wref_src 0 {VWREF}",
        "RWREF wref_src wref 10k",
        f"VREFIN vref 0 {vref}",
        "VDIFF vdet vref 0",
    ] + [f"VT{bit} t{bit} 0 0" for bit in range(5)] + [
        "XBIAS vdd 0 iref ib_dac ib_ref ib_rect ib_wcmp escdrv_bias",
        "RDAC vdd ib_dac 1Meg",
        "RREFB vdd ib_ref 1Meg",
        "RRECT vdd ib_rect 1Meg",
        "XWCMP vdd 0 en ib_wcmp wref t0 t1 t2 t3 t4 vdet vref cmp_hi cmp_lo escdrv_wcmp",
        ".control",
        "set num_threads=1",
    ]
    if trim_point:
        deck.append(f"option temp={TRIM_TEMP}")
    for code in codes:
        for bit in range(5):
            deck.append(f"alter VT{bit} dc = {vdd * ((code >> bit) & 1)}")
        deck += [
            "let hi = -1",
            "let lo = -1",
            f"dc VDIFF {span_low} {span_high} {step}",
            f"meas dc hi when v(cmp_hi)={vdd / 2} rise=1",
            f"meas dc lo when v(cmp_lo)={vdd / 2} fall=1",
            f'echo "threshold {code} $&hi $&lo"']
    deck += [
        ".endc", ".end", ""]
    text = run_ngspice("\n".join(deck), workdir, name)
    thresholds = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "threshold":
            high, low = float(fields[2]), float(fields[3])
            if high <= 0 or low <= 0:
                raise BenchError(f"a comparator did not trip at TRIM {fields[1]}")
            thresholds[int(float(fields[1]))] = (high, low)
    if sorted(thresholds) != sorted(codes):
        raise BenchError(f"window thresholds found for {len(thresholds)} of {len(codes)} TRIM codes")
    return thresholds


def choose_trim(workdir, vdet_target, vref):
    """TRIM whose window centre is nearest the detector signal at 1.2 Vpp.

    Two codes give the trim slope, which points at the answer; its
    neighbours are then measured too.
    """
    def centre(pair):
        return 0.5 * (pair[0] + pair[1])

    thresholds = window_thresholds(workdir, vdet_target, vref, [12, 20])
    slope = (centre(thresholds[20]) - centre(thresholds[12])) / 8
    if slope <= 0:
        raise BenchError("the window centre does not rise with TRIM")
    guess = 12 + round((vdet_target - centre(thresholds[12])) / slope)
    nearby = [code for code in range(guess - 2, guess + 3) if 0 <= code <= 31]
    if not nearby:
        raise BenchError(f"the trim range misses the target (code {guess} needed)")
    thresholds.update(window_thresholds(workdir, vdet_target, vref, nearby))
    trim = min(nearby, key=lambda code: abs(centre(thresholds[code]) - vdet_target))
    return trim, thresholds[trim]


# ---------------------------------------------------------------------------
# Start code
# ---------------------------------------------------------------------------
def tank_parallel_resistance(q):
    series = 251.6 / q
    omega = 1.0 / math.sqrt(COIL_H * (OSC_F + PAD_F) / 2)
    return (omega * COIL_H) ** 2 / series + series


def hard_limit_vpp(code, q):
    """Tank amplitude of a hard limit at the nominal unit current."""
    return 2 * (4 / math.pi) * UNIT_A * table_units(code) * tank_parallel_resistance(q)


def start_for(amplitudes, q, high, low):
    """Start code by the amplitudes: one below lock climbing, two above falling."""
    codes = sorted(amplitudes)
    if q >= HIGH_Q:
        above = [code for code in codes if amplitudes[code] >= low]
        if not above:
            raise BenchError("no code reaches the lower threshold")
        return max(above[0] + START_OFFSET_HIGH_Q, 16)
    below = [code for code in codes if amplitudes[code] <= high]
    if not below:
        raise BenchError("every code is above the upper threshold")
    return min(below[-1] + START_OFFSET_LOW_Q, 127)


def code_levels(variable, vdd):
    """Control lines that set the code sources VC... to the code in variable."""
    lines = [f"let segment = floor({variable} / 16)",
             f"let offset = {variable} - 16 * segment",
             "let dword = dtable[segment]",
             "let eword = etable[segment]",
             "let fword = offset * ftable[segment]"]
    for pins, word in ((CODE_PINS[0:3], "dword"), (CODE_PINS[3:7], "eword"), (CODE_PINS[7:], "fword")):
        for bit, pin in enumerate(pins):
            lines += [f"let level = {vdd} * (floor({word} / {1 << bit}) - 2 * floor({word} / {2 << bit}))",
                      f"alter VC{pin} dc = $&level"]
    return lines


def calibration_lines(guess, q, high, low, vdd, kick, gain):
    """Control lines of the calibration phases.

    Each phase is a transient of its own, started clean at the amplitude
    expected for its code. The amplitude of every code is scaled from the
    phase's own code by its unit count. start stays -1 when no code meets
    the window's edge.
    """
    envelope_tau = q / (math.pi * 4e6)
    climbing = q >= HIGH_Q
    lines = [
        f"set code = {guess}",
        f"set kick = {kick:.6f}",
        "set start = -1",
        "set done = 0",
        "foreach phase " + " ".join(str(phase) for phase in range(1, CALIBRATION_PHASES + 1)),
        "  if $done = 0",
        "    let code = $code",
        "    compose dtable values 0 0 1 1 3 3 7 7",
        "    compose etable values 0 1 1 3 3 7 7 15",
        "    compose ftable values 1 1 1 2 2 4 4 8",
    ] + ["    " + line for line in code_levels("code", vdd)] + [
        "    alter @v.xtank.vkick[pwl] = [ 0 $kick 4e-9 0 ]",
        "    alter v.xtank.vkick dc = $kick",
        f"    tran 5n {CALIBRATION_TIME} 0 10n",
        "    let code = $code",
        "    let vd = v(lc1) - v(lc2)",
        "    let rectified = abs(vd)",
    ] + [f"    meas tran cross{index} when vd=0 cross={crossing}"
         for index, crossing in enumerate(CROSSINGS)] + [
        "    meas tran mean_first avg rectified from=$&cross0 to=$&cross1",
        "    meas tran mean_second avg rectified from=$&cross1 to=$&cross2",
        "    meas tran reference avg v(xcore.vref) from=$&cross1 to=$&cross2",
        "    let first = pi * mean_first",
        "    let second = pi * mean_second",
        "    let slope = (second - first) / ((cross2 - cross0) / 2)",
        f"    let settled = second + {envelope_tau} * slope",
        '    echo "calibration = $&code $&first $&second $&settled $&reference"',
        "    compose units values " + " ".join(str(table_units(code)) for code in range(128)),
        "    let lock = -1",
    ]
    if climbing:
        lines += [
            "    let other = 127",
            "    while other >= 16",
            f"      if {gain:.6f} * settled * units[other] / units[code] >= {low * (1 - START_MARGIN):.6f}",
            "        let lock = other",
            "      end",
            "      let other = other - 1",
            "    end",
            "    let next = lock - 1",
            "    if lock <= 16",
            "      set done = 1",
            "    end",
            # the start's own amplitude must have been measured below the
            # window by START_MARGIN, so a phase at lock is followed by one
            # below it
            "    if code = lock - 1",
            f"      let start = lock + {START_OFFSET_HIGH_Q}",
            '      set start = "$&start"',
            "      set done = 1",
            "    end",
        ]
    else:
        lines += [
            "    let other = 16",
            "    while other <= 127",
            f"      if {gain:.6f} * settled * units[other] / units[code] <= {high:.6f}",
            "        let lock = other",
            "      end",
            "      let other = other + 1",
            "    end",
            "    let next = lock + 1",
            "    if next > 127",
            "      let next = 127",
            "    end",
            "    if lock < 16",
            "      set done = 1",
            "    end",
            "    if code = lock or code = next",
            f"      let start = lock + {START_OFFSET_LOW_Q}",
            "      if start > 127",
            "        let start = 127",
            "      end",
            '      set start = "$&start"',
            "      set done = 1",
            "    end",
        ]
    lines += [
        "    let kick = settled * units[next] / units[code] / 2",
        '    set code = "$&next"',
        '    set kick = "$&kick"',
        "  end",
        "end",
        'echo "start = $start"',
    ]
    return lines


def calibration(workdir, vdd, q, trim, window, detector_gain, vref):
    """Core and tank at fixed codes until the start code is found.

    window gives the thresholds (high, low) in VDET - VREF at this corner,
    and detector_gain and vref place the detector's first guess. Returns the
    start code and the phases, each as (code, first, second, settled
    amplitude, detector gain, reference level).
    """
    high, low = window
    guess = start_for({code: detector_gain * hard_limit_vpp(code, q) for code in range(16, 128)},
                      q, high, low)
    kick = hard_limit_vpp(guess, q)
    ties = [line for pin, bit in zip(CODE_PINS, code_bits(guess)) for line in (
        f"VC{pin} {pin}_src 0 dc {vdd if bit else 0}",
        f"RC{pin} {pin}_src {pin} 1k")]
    trim_bits = [(trim >> bit) & 1 for bit in range(5)]
    detector_ic = [f"v({net})={vref + detector_gain * kick:.6f}" for net in ("xcore.xrect.f1", "xcore.vdet")]
    deck = deck_head("core and tank at fixed codes", workdir) + [
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 1u",
        "RREF vdd iref 100Meg",
        f"VWREF wref_src 0 {VWREF}",
        "RWREF wref_src wref 10k",
        "REN vdd en 1k",
    ] + [f"RT{bit} {'vdd' if value else '0'} t{bit} 1k" for bit, value in enumerate(trim_bits)] + ties + [
        "XCORE vdd 0 en iref wref t0 t1 t2 t3 t4",
        "+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 cmp_hi cmp_lo lc1 lc2 escdrv_core",
        f"XTANK lc1 lc2 escdrv_tank q={q} kick={kick / 2:.6f}",
        ".ic " + " ".join(detector_ic),
        ".control",
        "set num_threads=1",
        "save v(lc1) v(lc2) " + " ".join(f"v({net})" for net in DETECTOR_NODES.values()),
        "option reltol=2e-3",
    ] + calibration_lines(guess, q, high, low, vdd, kick / 2, detector_gain) + [
        "rusage time",
        ".endc", ".end", ""]
    text = run_ngspice("\n".join(deck), workdir, "calibration")
    phases = []
    start = None
    for line in text.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 6 and fields[0] == "calibration":
            phases.append((int(float(fields[1])), *[float(field) for field in fields[2:]]))
        elif len(fields) == 2 and fields[0] == "start":
            start = int(float(fields[1]))
    if not phases or start is None:
        raise BenchError("the calibration run printed no amplitude or start code")
    if start < 0:
        raise BenchError("the calibration run found no start code: " + ", ".join(
            f"code {code} settles at {settled:.4f} Vpp" for code, _, _, settled, _ in phases))
    return start, phases


# ---------------------------------------------------------------------------
# Regulation run
# ---------------------------------------------------------------------------
def update_period(q):
    envelope_tau = q / (math.pi * 4e6)
    return 3 * (envelope_tau + 2 * FILTER_TAU)


RECORD = ["vd", "idd", "det", "cmp_hi", "cmp_lo"] + [f"c{bit}" for bit in range(7)]


def regulation(workdir, vdd, q, trim, start, start_vpp, detector):
    """The loop from the start code, started clean at start_vpp."""
    period = update_period(q)
    clock_period = period / UPDATE_CYCLES
    release = clock_period / 4
    stop = release + period * (UPDATES + 0.1)
    start_bits = [(start >> bit) & 1 for bit in range(7)]
    trim_bits = [(trim >> bit) & 1 for bit in range(5)]
    code_ic = [f"v({pin})={vdd if bit else 0}" for pin, bit in zip(CODE_PINS, code_bits(start))]
    detector_ic = [f"v({DETECTOR_NODES[node]})={value:.6f}" for node, value in detector.items()]
    deck = deck_head("whole circuit regulation", workdir, with_logic=True) + [
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 1u",
        "RREF vdd iref 100Meg",
        f"VWREF wref_src 0 {VWREF}",
        "RWREF wref_src wref 10k",
        # A sine clock, because every corner of a pulse source is a breakpoint
        # and the pulse cost a third more time points.
        f"VCLK clk_src 0 dc 0 sin({vdd / 2} {vdd / 2} {1 / clock_period} 0 0 -90)",
        "RCLK clk_src clk 1k",
        f"VRST rst_src 0 PWL(0 0 {release} 0 {release + 2e-9} {vdd})",
        "RRST rst_src rst_n 1k",
        "REN vdd en 1k",
    ] + [f"RS{bit} {'vdd' if value else '0'} s{bit} 1k" for bit, value in enumerate(start_bits)] + [
        f"RT{bit} {'vdd' if value else '0'} t{bit} 1k" for bit, value in enumerate(trim_bits)] + [
        "XLOGIC clk rst_n en s0 s1 s2 s3 s4 s5 s6 cmp_hi cmp_lo",
        "+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 c0 c1 c2 c3 c4 c5 c6 escdrv_logic",
        "XCORE vdd 0 en iref wref t0 t1 t2 t3 t4",
        "+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 cmp_hi cmp_lo lc1 lc2 escdrv_core",
        f"XTANK lc1 lc2 escdrv_tank q={q} kick={start_vpp / 2:.6f}",
        # The logic's outputs are low in the operating point, so the code
        # lines are held at the start code there.
        ".ic " + " ".join(code_ic + detector_ic),
        ".control",
        "set num_threads=1",
        "save v(lc1) v(lc2) v(xcore.vdet) v(xcore.vref) v(cmp_hi) v(cmp_lo) "
        "v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(VDD)",
        "option reltol=2e-3",
        # ngspice drops trtol to 1 when XSPICE parts are present, which
        # triples the time points of the tank. The logic moves once an
        # update, so the analog default is restored.
        "set xtrtol=7",
        f"tran 5n {stop} 0 10n",
        "let vd = v(lc1) - v(lc2)",
        "let idd = -i(VDD)",
        "let det = v(xcore.vdet) - v(xcore.vref)",
        "wrdata regulation.dat vd idd det v(cmp_hi) v(cmp_lo) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)",
        "rusage time",
        ".endc", ".end", ""]
    run_ngspice("\n".join(deck), workdir, "regulation", stop)
    table = measure.read_wrdata(workdir / "regulation.dat", RECORD)
    code = measure.decode_code([table[f"c{bit}"] for bit in range(7)], vdd / 2)
    return table, code, period, release


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    q = float(os.environ.get("SIGNOFF_Q", "20"))

    progress("trim of the window at 27 C")
    vdet_target, vref_target = detector_signal(workdir)
    trim, (trim_high, trim_low) = choose_trim(workdir, vdet_target, vref_target)
    window = 100 * (trim_high - trim_low) / vdet_target
    print(f"trim_code = {trim}")
    print(f"window_pct = {window:.3f}")
    print(f"trim_centre_err_pct = {100 * (0.5 * (trim_high + trim_low) / vdet_target - 1):.3f}")

    progress("detector and window at this corner")
    vdet_corner, vref_corner = detector_signal(workdir, trim_point=False)
    high, low = window_thresholds(workdir, vdet_corner, vref_corner, [trim], "corner_window",
                                  trim_point=False)[trim]
    gain_corner = vdet_corner / TARGET_VPP
    print(f"window_low_mv = {low * 1e3:.2f}")
    print(f"window_high_mv = {high * 1e3:.2f}")

    progress("start code at this corner")
    start, phases = calibration(workdir, vdd, q, trim, (high, low), gain_corner, vref_corner)
    for phase, (fixed, first, second, settled, _) in enumerate(phases, start=1):
        print(f"calibration phase {phase} at code {fixed}: rectified {first:.4f} then {second:.4f} Vpp, "
              f"settled {settled:.4f} Vpp")
    print(f"calibration_phases = {len(phases)}")
    print(f"start_code = {start}")
    fixed, _, _, settled, reference = phases[-1]
    start_vpp = settled * table_units(start) / table_units(fixed)
    level = reference + gain_corner * start_vpp
    detector = {"f1": level, "vdet": level, "f2": reference, "vref": reference}

    progress(f"regulation from code {start}")
    table, code, period, release = regulation(workdir, vdd, q, trim, start, start_vpp, detector)
    time = table["time"]
    settle = release + 4 * period / UPDATE_CYCLES
    first = release + FIRST_UPDATE_EDGES * period / UPDATE_CYCLES
    running = time >= settle
    changes = measure.code_changes(time[running], code[running])
    sequence = " ".join([str(start)] + [str(value) for _, value in changes])
    print(f"code sequence: {sequence}")
    entries = measure.update_amplitudes(time, table["vd"], code, period, settle=settle, first=first)
    for moment, value, amplitude, held in entries:
        state = "held" if held else "left"
        print(f"update at {moment * 1e6:.1f} us: code {value} {state}, {amplitude:.4f} Vpp")
    worst, held = measure.held_error(entries, TARGET_VPP)
    try:
        step = measure.largest_step(entries)
    except measure.MeasureError as error:
        # A start that lands inside the window gives no adjacent codes, so the
        # window margin stays unmeasured and its row fails.
        print(f"no amplitude step in the record: {error}")
        step = None
    idd = measure.mean_over(time, table["idd"], time[-1] - period, time[-1])
    print(f"updates = {len(entries)}")
    print(f"held_updates = {len(held)}")
    print(f"amp_err_signed_pct = {worst:.3f}")
    print(f"amp_err_pct = {abs(worst):.3f}")
    if step is not None:
        print(f"step_max_pct = {step:.3f}")
        print(f"window_margin_pct = {window - step:.3f}")
    print(f"idd_ua = {idd * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)

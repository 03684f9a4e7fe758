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
DETECTOR_GUESS_V = 0.19
DETECTOR_SETTLED = 2e-3
UPDATE_CYCLES = 50
# The counter starts on the third clock edge out of reset, after the two
# synchroniser flops of EN, so the first update comes this many edges in.
FIRST_UPDATE_EDGES = 53
HIGH_Q = 20

# A climb at high Q starts at the last code below the start threshold, and a
# fall at low Q one code above the first code above the window, or at code
# 127, because a code that settles within a few tenths of a percent of the
# window edge may hold and leave no step in the record. At most four updates
# are simulated.
START_OFFSET_LOW_Q = 2
UPDATES = 4

# Calibration: the core and tank run at fixed codes without the logic, first
# at a guess from the hard limit. Each phase starts clean at the amplitude
# expected for its code. The rectified tank amplitude is averaged over zero
# crossings 7 to 17 and 17 to 27, and the envelope is extrapolated to its
# settled value, which the detector's gain from a sine at the corner turns
# into VDET - VREF. The search goes on until two adjacent codes bracket the
# start threshold, and fails after CALIBRATION_PHASES phases.
CALIBRATION_TIME = 3.6e-6
CALIBRATION_PHASES = 8
# The settled estimate of a phase was up to 5.7 % below the amplitude that
# the regulation run then held at Q 100, because the tank common mode settles
# from its operating point for several microseconds after the kick and the
# drive rises with it. A climbing start must be estimated at least this far
# below the window's lower edge.
START_MARGIN = 0.07
# The settled amplitudes near lock were 0.86 to 0.94 of the hard limit
# estimate at Q 5 and 100, tt and hot. The factor places the first phase
# only; the search itself needs no such figure.
HARD_LIMIT_FACTOR = 0.9
CROSSINGS = (7, 17, 27)
# Sweep span of the window thresholds next to the trim and at the corner,
# relative to the detector signal at 1.2 Vpp; a comparator that does not
# trip inside it fails the run.
NEAR_SPAN = 0.15

BLOCKS = ["escdrv_dac.sp", "escdrv_core.sp"]
BENCH_PARTS = ["escdrv_tank.sp"]
CODE_PINS = ["d0", "d1", "d2", "e0", "e1", "e2", "e3"] + [f"f{bit}" for bit in range(7)]
DETECTOR_NODES = {"f1": "xcore.xrect.f1", "vdet": "xcore.vdet", "f2": "xcore.xrect.f2", "vref": "xcore.vref"}
UNIT_A = 0.252e-6
LOGIC_IMAGE = ROOT / "build" / "rtl" / "escdrv_ctrl.vvp"


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"[{clock.strftime('%H:%M:%S')}] {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def require_logic():
    """Stop unless the compiled logic exists.

    d_cosim only warns when its image is missing and then runs with every
    output low, so a bench that runs the logic checks before it simulates.
    """
    if not LOGIC_IMAGE.is_file():
        raise BenchError(f"{LOGIC_IMAGE} is missing; build it with make rtl")


def deck_head(title, workdir, with_logic=False):
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'circuits' / name}" for name in BLOCKS]
    lines += [f".include {ROOT / 'benches' / name}" for name in BENCH_PARTS]
    if with_logic:
        require_logic()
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


class Session:
    """ngspice in pipe mode, for runs whose next analysis depends on the last.

    The deck is loaded once, so its set-up is paid once. Each command group
    ends with an echoed marker, and the output up to it is returned.
    """

    def __init__(self, deck, workdir, name):
        (workdir / ".spiceinit").write_text(SPICEINIT)
        self.path = workdir / f"{name}.sp"
        self.path.write_text(deck)
        self.log_path = workdir / f"{name}.log"
        self.name = name
        self.log = open(self.log_path, "w")
        self.commands = open(workdir / f"{name}.commands", "w")
        progress(f"ngspice {name}")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", self.path.name], cwd=workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, errors="replace")

    def command(self, lines, label):
        marker = f"end of {label}"
        progress(f"{self.name}: {label}")
        text = "\n".join(lines + [f'echo "{marker}"']) + "\n"
        self.commands.write(text)
        self.commands.flush()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice stopped before {label}, see {self.log_path}") from None
        output = []
        for line in self.process.stdout:
            if line.startswith("Reference value"):
                continue
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise BenchError(f"ngspice stopped during {label}, see {self.log_path}")
        self.log.flush()
        result = "".join(output)
        if "Error" in result or "error:" in result:
            raise BenchError(f"ngspice failed during {label}, see {self.log_path}")
        return result

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("rusage time\nquit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
        self.process.wait()
        self.log.close()
        self.commands.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close()
        if kind is None and self.process.returncode != 0:
            raise BenchError(f"ngspice ended with {self.process.returncode} on {self.path}, see {self.log_path}")


def figure(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise BenchError(f"no figure {name} in the ngspice output")


# ---------------------------------------------------------------------------
# Trim of the window centre at 27 C and 1.8 V
# ---------------------------------------------------------------------------
def settled_level(early, late):
    """The later of two mean detector levels, if it agrees with the earlier one."""
    for value in (early, late):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"detector level {value} V is not a positive number")
    if abs(late / early - 1) > DETECTOR_SETTLED:
        raise BenchError(f"the detector had not settled ({1e3 * early:.3f} then {1e3 * late:.3f} mV)")
    return late


def detector_signal(workdir, trim_point=True):
    """VDET - VREF and VREF with a 1.2 Vpp, 4 MHz differential input.

    At the trim point the supply and temperature are 1.8 V and 27 C;
    otherwise they are the corner's own. Both filter sections start near
    their level and are read after 32 us, because from VDET = VREF the
    slower pole (about 3.3 us) left the reading 0.7 to 2.1 % low at 20 us.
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
        "RWCMP vdd ib_wcmp 1Meg",
        "XREF vdd 0 ib_ref vmid vmid escdrv_refbuf",
        "XPW1 vdd 0 en lc1 nwh1 pwl1 pon1 ponb1 escdrv_pinwell",
        "XPW2 vdd 0 en lc2 nwh2 pwl2 pon2 ponb2 escdrv_pinwell",
        "XRECT vdd 0 en ib_rect lc1 lc2 vdet vref nwh1 pwl1 pon1 ponb1 nwh2 pwl2 pon2 ponb2 vmid escdrv_rect",
        f".ic v(vdet)={{vdd/2 + {DETECTOR_GUESS_V}}} v(xrect.f1)={{vdd/2 + {DETECTOR_GUESS_V}}}",
        ".control",
        "set num_threads=1",
    ]
    if trim_point:
        deck.append(f"option temp={TRIM_TEMP}")
    deck += [
        "save v(vdet) v(vref)",
        "tran 5n 40u 0 5n",
        "let vdiff = v(vdet) - v(vref)",
        "meas tran early avg vdiff from=24u to=32u",
        "meas tran late avg vdiff from=32u to=40u",
        "meas tran ref avg v(vref) from=32u to=40u",
        'echo "level_early = $&early"',
        'echo "level_late = $&late"',
        'echo "vref_target = $&ref"',
        ".endc", ".end", ""]
    text = run_ngspice("\n".join(deck), workdir, "trim_detector" if trim_point else "corner_detector")
    level = settled_level(figure(text, "level_early"), figure(text, "level_late"))
    return level, figure(text, "vref_target")


def window_thresholds(workdir, vdet_target, vref, codes, name="trim_window", trim_point=True, span=0.3):
    """Upper and lower thresholds of the window, in VDET - VREF, per TRIM.

    At the trim point the supply and temperature are 1.8 V and 27 C;
    otherwise they are the corner's own. The sweep covers vdet_target
    within the relative span.
    """
    span_low, span_high = (1 - span) * vdet_target, (1 + span) * vdet_target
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
    thresholds.update(window_thresholds(workdir, vdet_target, vref, nearby, span=NEAR_SPAN))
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


def start_threshold(q, window, gain):
    """Amplitude in Vpp that splits the codes of the start search, and the direction.

    A climbing start (high Q) must lie START_MARGIN below the window's lower
    edge, and a falling one is placed from the last code at or below its
    upper edge.
    """
    high, low = window
    if q >= HIGH_Q:
        return low * (1 - START_MARGIN) / gain, True
    return high / gain, False


def reaches(amplitude, threshold, climbing):
    return amplitude >= threshold if climbing else amplitude > threshold


def nearest_code(amplitudes, threshold):
    """Measured code whose amplitude lies nearest the threshold in ratio, the lower one on a tie."""
    return min(amplitudes, key=lambda code: (abs(math.log(amplitudes[code] / threshold)), code))


def crossing_code(amplitudes, threshold, climbing):
    """Lowest code whose amplitude, scaled by unit count, reaches the threshold.

    The scale comes from the measured code nearest the threshold. Returns 128
    when no code reaches it.
    """
    source = nearest_code(amplitudes, threshold)
    for code in range(16, 128):
        if reaches(amplitudes[source] * table_units(code) / table_units(source), threshold, climbing):
            return code
    return 128


def first_code(q, threshold, climbing):
    """First code of the search, the last one below the threshold by the hard limit estimate."""
    estimates = {code: HARD_LIMIT_FACTOR * hard_limit_vpp(code, q) for code in range(16, 128)}
    return min(max(crossing_code(estimates, threshold, climbing) - 1, 16), 127)


def search_step(amplitudes, threshold, climbing):
    """Next step of the start search from the settled amplitudes measured so far.

    Returns ("start", code) once two adjacent codes bracket the threshold,
    and otherwise ("measure", code) with a code strictly between the highest
    code measured below the threshold and the lowest one measured at it, so
    every step narrows the bracket. A climbing start is the code below the
    threshold, and a falling start the code above it, or 127 when even that
    code stays below it.
    """
    if not amplitudes:
        raise BenchError("the start search has no measured code")
    low = [code for code in amplitudes if not reaches(amplitudes[code], threshold, climbing)]
    high = [code for code in amplitudes if reaches(amplitudes[code], threshold, climbing)]
    if low and high and max(low) > min(high):
        raise BenchError(f"the settled amplitude falls from code {max(low)} ({amplitudes[max(low)]:.4f} Vpp) "
                         f"to code {min(high)} ({amplitudes[min(high)]:.4f} Vpp) above it")
    below = max(low) if low else 15
    above = min(high) if high else 128
    if not climbing and below == 127:
        return "start", 127
    if above == 16:
        raise BenchError(f"code 16 already settles at {amplitudes[16]:.4f} Vpp, "
                         f"at or above the start threshold of {threshold:.4f} Vpp")
    if below == 127:
        raise BenchError(f"code 127 settles at {amplitudes[127]:.4f} Vpp, "
                         f"below the start threshold of {threshold:.4f} Vpp")
    if above == below + 1:
        return "start", below if climbing else min(below + START_OFFSET_LOW_Q, 127)
    crossing = crossing_code(amplitudes, threshold, climbing)
    source = nearest_code(amplitudes, threshold)
    target = crossing if not reaches(amplitudes[source], threshold, climbing) else crossing - 1
    return "measure", min(max(target, below + 1), above - 1)


def scaled_amplitude(amplitudes, threshold, code):
    """Amplitude expected at code, scaled from the measured code nearest the threshold."""
    source = nearest_code(amplitudes, threshold)
    return amplitudes[source] * table_units(code) / table_units(source)


def settled_amplitude(first, second, span, q):
    """Settled tank amplitude extrapolated from two rectified means.

    first and second are pi times the rectified mean over two equal spans of
    zero crossings, whose centres lie span apart.
    """
    if first <= 0 or second <= 0 or span <= 0:
        raise BenchError(f"calibration means {first:g} and {second:g} over {span:g} s are unusable")
    envelope_tau = q / (math.pi * 4e6)
    return second + envelope_tau * (second - first) / span


def phase_lines(code, kick, vdd):
    """Control lines of one calibration phase at code, started at kick Vpp."""
    lines = [f"alter VC{pin} dc = {vdd if bit else 0}" for pin, bit in zip(CODE_PINS, code_bits(code))]
    lines += [
        f"alter @v.xtank.vkick[pwl] = [ 0 {kick / 2:.6f} 4e-9 0 ]",
        f"alter v.xtank.vkick dc = {kick / 2:.6f}",
        f"tran 5n {CALIBRATION_TIME} 0 10n",
        "let vd = v(lc1) - v(lc2)",
        "let rectified = abs(vd)",
        "let common = (v(lc1) + v(lc2)) / 2",
    ]
    lines += [f"meas tran cross{index} when vd=0 cross={crossing}" for index, crossing in enumerate(CROSSINGS)]
    # The reference is the pins' own common mode, which VREF follows only
    # through its filters, so it does not carry the operating point's offset.
    lines += [
        "meas tran mean_first avg rectified from=$&cross0 to=$&cross1",
        "meas tran mean_second avg rectified from=$&cross1 to=$&cross2",
        "meas tran reference avg common from=$&cross1 to=$&cross2",
        'echo "calibration = $&cross0 $&cross1 $&cross2 $&mean_first $&mean_second $&reference"',
    ]
    return lines


def phase_figures(text):
    """(first, second, span, reference) from a phase's calibration line."""
    for line in text.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 7 and fields[0] == "calibration":
            try:
                cross0, cross1, cross2, mean_first, mean_second, reference = (float(field) for field in fields[1:])
            except ValueError:
                break
            if not cross0 < cross1 < cross2:
                raise BenchError(f"calibration zero crossings out of order: {cross0:g}, {cross1:g}, {cross2:g}")
            return math.pi * mean_first, math.pi * mean_second, (cross2 - cross0) / 2, reference
    raise BenchError("a calibration phase printed no figures")


def calibration(workdir, vdd, q, trim, window, detector_gain, vref):
    """Core and tank at fixed codes until two adjacent codes bracket the start.

    window gives the thresholds (high, low) in VDET - VREF at this corner,
    and detector_gain and vref place the detector's first guess. Each phase
    is a transient of its own in one ngspice session, started clean at the
    amplitude expected for its code. Returns the start code and the phases,
    each as (code, first, second, settled amplitude, reference level).
    """
    threshold, climbing = start_threshold(q, window, detector_gain)
    code = first_code(q, threshold, climbing)
    kick = HARD_LIMIT_FACTOR * hard_limit_vpp(code, q)
    ties = [line for pin, bit in zip(CODE_PINS, code_bits(code)) for line in (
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
        "save v(lc1) v(lc2) v(xcore.vref)",
        "option reltol=2e-3",
        ".endc", ".end", ""]
    amplitudes = {}
    phases = []
    with Session("\n".join(deck), workdir, "calibration") as session:
        for _ in range(CALIBRATION_PHASES):
            first, second, span, reference = phase_figures(
                session.command(phase_lines(code, kick, vdd), f"phase {len(phases) + 1} at code {code}"))
            settled = settled_amplitude(first, second, span, q)
            phases.append((code, first, second, settled, reference))
            amplitudes[code] = settled
            step, code = search_step(amplitudes, threshold, climbing)
            if step == "start":
                return code, phases
            kick = scaled_amplitude(amplitudes, threshold, code)
    raise BenchError(f"no two adjacent codes bracket the start threshold of {threshold:.4f} Vpp within "
                     f"{CALIBRATION_PHASES} calibration phases: " + ", ".join(
                         f"code {fixed} settles at {settled:.4f} Vpp" for fixed, _, _, settled, _ in phases))


# ---------------------------------------------------------------------------
# Regulation run
# ---------------------------------------------------------------------------
def update_period(q):
    envelope_tau = q / (math.pi * 4e6)
    return 3 * (envelope_tau + 2 * FILTER_TAU)


RECORD = ["vd", "idd"] + [f"c{bit}" for bit in range(7)]


def update_grid(period, falling=False):
    """Reset release, settle time and first update instant of the logic.

    A falling start releases the reset one update period later, so that the
    detector has settled from its initial estimate before the first decision.
    At low Q that estimate can sit within a percent of the window edge.
    """
    clock_period = period / UPDATE_CYCLES
    release = clock_period / 4 + (period if falling else 0.0)
    return release, release + 4 * clock_period, release + FIRST_UPDATE_EDGES * clock_period


def record_complete(entries):
    """True once the updates hold a held code and two adjacent codes."""
    if not any(held for _, _, _, held in entries):
        return False
    try:
        measure.largest_step(entries)
    except measure.MeasureError:
        return False
    return True


def regulation(workdir, vdd, q, trim, start, start_vpp, detector):
    """The loop from the start code, started clean at start_vpp.

    The transient pauses just after each update and ends at the first one
    after which the record holds a held code and a step between adjacent
    codes, or after UPDATES updates. Returns the record, its codes, the update
    period and the settle time and first update of the grid it ran on.
    """
    period = update_period(q)
    release, settle, first = update_grid(period, falling=q < HIGH_Q)
    clock_period = period / UPDATE_CYCLES
    stop = release + period * (UPDATES + 0.1)
    start_bits = [(start >> bit) & 1 for bit in range(7)]
    trim_bits = [(trim >> bit) & 1 for bit in range(5)]
    code_ic = [f"v({pin})={vdd if bit else 0}" for pin, bit in zip(CODE_PINS, code_bits(start))]
    detector_ic = [f"v({DETECTOR_NODES[node]})={value:.6f}" for node, value in detector.items()]
    common = detector["vref"]
    pin_ic = [f"v(lc1)={common + start_vpp / 4:.6f}", f"v(lc2)={common - start_vpp / 4:.6f}"]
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
        # lines are held at the start code there. The pins start at the common
        # mode of the calibration, because the operating point's, set by the
        # driven limits alone, lies up to 160 mV away, and the drive and VREF
        # follow it for tens of microseconds.
        ".ic " + " ".join(code_ic + detector_ic + pin_ic),
        ".control",
        "set num_threads=1",
        "save v(lc1) v(lc2) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(VDD)",
        "option reltol=2e-3",
        # ngspice drops trtol to 1 when XSPICE parts are present, which
        # triples the time points of the tank. The logic moves once an
        # update, so the analog default is restored.
        "set xtrtol=7",
        ".endc", ".end", ""]
    record = ["let vd = v(lc1) - v(lc2)", "let idd = -i(VDD)",
              "wrdata regulation.dat vd idd v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)"]

    # pause after each update
    with Session("\n".join(deck), workdir, "regulation") as session:
        for index in range(UPDATES):
            pause = first + (index + 0.03) * period
            # A stop condition stays set until it is deleted, so each pause
            # replaces the last one before the run resumes.
            clear, run = ([], [f"tran 5n {stop} 0 10n"]) if index == 0 else (["delete all"], ["resume"])
            session.command(clear + [f"stop when time > {pause:.9g}"] + run + record, f"update {index + 1}")
            table = measure.read_wrdata(workdir / "regulation.dat", RECORD)
            if table["time"][-1] < pause:
                raise BenchError(f"the regulation run ended at {table['time'][-1]:g} s, before update {index + 1}")
            code = measure.decode_code([table[f"c{bit}"] for bit in range(7)], vdd / 2)
            entries = measure.update_amplitudes(table["time"], table["vd"], code, period, settle=settle, first=first)
            if record_complete(entries):
                break
    return table, code, period, settle, first


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    q = float(os.environ.get("SIGNOFF_Q", "20"))
    require_logic()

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
                                  trim_point=False, span=NEAR_SPAN)[trim]
    gain_corner = vdet_corner / TARGET_VPP
    print(f"window_low_mv = {low * 1e3:.2f}")
    print(f"window_high_mv = {high * 1e3:.2f}")

    progress("start code at this corner")
    threshold, _ = start_threshold(q, (high, low), gain_corner)
    print(f"start_threshold_vpp = {threshold:.4f}")
    start, phases = calibration(workdir, vdd, q, trim, (high, low), gain_corner, vref_corner)
    for phase, (fixed, first, second, settled, _) in enumerate(phases, start=1):
        print(f"calibration phase {phase} at code {fixed}: rectified {first:.4f} then {second:.4f} Vpp, "
              f"settled {settled:.4f} Vpp")
    print(f"calibration_phases = {len(phases)}")
    print(f"start_code = {start}")
    fixed, _, _, settled, reference = min(reversed(phases), key=lambda phase: abs(phase[0] - start))
    start_vpp = settled * table_units(start) / table_units(fixed)
    level = reference + gain_corner * start_vpp
    detector = {"f1": level, "vdet": level, "f2": reference, "vref": reference}

    progress(f"regulation from code {start}")
    table, code, period, settle, first = regulation(workdir, vdd, q, trim, start, start_vpp, detector)
    time = table["time"]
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
    print(f"lock_code = {measure.held_code(entries)}")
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

# ---------------------------------------------------------------------------
# blocks.py : block simulations that set the model's parameters
# ---------------------------------------------------------------------------
"""Transistor simulations of the blocks, run at the bench's corner.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST through the top
bench's deck head, so the blocks are the ones signoff judges, with the
DAC array extracted. The trim at 27 C and 1.8 V is the top bench's own.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import startup_bench  # noqa: E402
import top_bench as bench  # noqa: E402

from .dac import FIRST_CODE, LAST_CODE, Dac, code_bits  # noqa: E402
from .detector import Window, fit_line, fit_two_poles  # noqa: E402
from .driver import Driver, fit_curve  # noqa: E402
from .measure import read_columns  # noqa: E402

TARGET_VPP = bench.TARGET_VPP
PIN_SWING_V = 0.35          # each pin's excursion in the driver sweep
PIN_STEP_V = 0.05
TAIL_POINTS = 3
# slice words of segments 1 to 7, by the coding table
SLICE_WORDS = (((1, 2), 0b0001), ((3, 4), 0b0011), ((5, 6), 0b0111), ((7,), 0b1111))
DRIVE_HZ = 4e6
DYNAMIC_POINTS = 3
DYNAMIC_HOLD_S = 0.75e-6
DYNAMIC_SETTLE_S = 1.0e-6   # more for the first hold after the slices switch
DYNAMIC_SETTLED = 0.01      # the last two cycles of a hold agree this well
DETECTOR_VPP = (1.2, 1.0, 1.4)
DETECTOR_HOLD_S = 20e-6
DETECTOR_SETTLED_S = 16e-6   # the mean is taken over the last 4 us of a hold
DETECTOR_GUESS_V = 0.19      # VDET - VREF near 1.2 Vpp, where the filters start
NOISE_BAND = (1.0, 100e6)


def rectifier_lines():
    """The rectifier with its bias and reference buffer; LC1 and LC2 are open."""
    return [
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 1u",
        "RREF vdd iref 100Meg",
        "XBIAS vdd 0 iref ib_dac ib_ref ib_rect ib_wcmp escdrv_bias",
        "RDAC vdd ib_dac 1Meg",
        "RWCMP vdd ib_wcmp 1Meg",
        "VEN en 0 {vdd}",
        "XREF vdd 0 ib_ref vmid vmid escdrv_refbuf",
        "XPW1 vdd 0 en lc1 nwh1 pwl1 pon1 ponb1 escdrv_pinwell",
        "XPW2 vdd 0 en lc2 nwh2 pwl2 pon2 ponb2 escdrv_pinwell",
        "XRECT vdd 0 en ib_rect lc1 lc2 vdet vref nwh1 pwl1 pon1 ponb1 nwh2 pwl2 pon2 ponb2 vmid escdrv_rect",
    ]


# ---------------------------------------------------------------------------
# DAC
# ---------------------------------------------------------------------------
def dac_sweep(workdir):
    """Tail currents of both outputs at codes 16 to 127, as the dac bench."""
    deck = bench.deck_head("DAC code sweep", workdir) + [
        ".option reltol=1e-4",
        f".include {ROOT / 'benches' / 'escdrv_dac_load.sp'}",
        "XDAC vdd 0 en d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 ibdac ita itb escdrv_dac",
        ".control",
        "set num_threads=1",
        f"dc VCODE {FIRST_CODE} {LAST_CODE} 1",
        "let tail_a = i(VMA)",
        "let tail_b = i(VMB)",
        "wrdata dac.dat tail_a tail_b",
        ".endc", ".end", ""]
    bench.run_ngspice("\n".join(deck), workdir, "dac")
    table = read_columns(workdir / "dac.dat", ["tail_a", "tail_b"])
    if not np.array_equal(np.round(table["sweep"]), np.arange(FIRST_CODE, LAST_CODE + 1)):
        raise bench.BenchError("the DAC sweep did not cover codes 16 to 127 once each")
    return Dac(table["tail_a"], table["tail_b"])


# ---------------------------------------------------------------------------
# Drivers against a forced tank voltage
# ---------------------------------------------------------------------------
def slice_configurations(dac):
    """Codes, E word and tail current range of each slice configuration."""
    configurations = []
    for segments, word in SLICE_WORDS:
        codes = np.array([code for code in dac.codes if code >> 4 in segments])
        tails = dac.tail(codes)
        configurations.append((codes, word, tails.min(), tails.max()))
    return configurations


def driver_lines():
    """Both drivers on their tank pins, one tail current copied to the other.

    LC1 = VMID + x and LC2 = VMID - x, which is how the oscillating tank
    drives each driver's input and output at once. VMID is a source at
    VDD / 2 here, because with the reference buffer in place every restart
    of a sweep needed gmin stepping; the buffer holds VMID within 10 mV of
    it.
    """
    return [
        "VDD vdd 0 {vdd}",
        "REN vdd en 1k",
        "VMID vmid 0 {vdd/2}",
    ] + [f"VE{bit} e{bit} 0 0" for bit in range(4)] + [
        "ITAIL vdd ita_src 10u",
        "VSENSE ita_src ita 0",
        "FTAIL vdd itb VSENSE 1",
        "ELC1 lc1_src vmid x 0 1",
        "ELC2 lc2_src vmid x 0 -1",
        "VI1 lc1_src lc1 0",
        "VI2 lc2_src lc2 0",
        "XPW1 vdd 0 en lc1 nwh1 pwl1 pon1 ponb1 escdrv_pinwell",
        "XPW2 vdd 0 en lc2 nwh2 pwl2 pon2 ponb2 escdrv_pinwell",
        "XGMA vdd 0 en lc1 vmid lc2 ita e0 e1 e2 e3 nwh2 pwl2 pon2 ponb2 escdrv_gmdrv",
        "XGMB vdd 0 en lc2 vmid lc1 itb e0 e1 e2 e3 nwh1 pwl1 pon1 ponb1 escdrv_gmdrv",
    ]


def driver_static(workdir, vdd, configurations):
    """Limit, V0 and output conductance against the tail current, per configuration.

    The drivers' differential current (i(LC1) - i(LC2)) / 2 is swept over
    the tank voltage 2x at TAIL_POINTS currents spanning each configuration's
    codes, and fitted with I_M tanh(v / (2 V0)) - G v.
    """
    points = int(round(2 * PIN_SWING_V / PIN_STEP_V)) + 1
    deck = bench.deck_head("drivers against a forced tank voltage", workdir) + driver_lines() + [
        "VX x 0 0",
        ".control",
        "set num_threads=1",
    ]
    for index, (_, word, low, high) in enumerate(configurations):
        currents = tail_points(low, high)
        deck += [f"alter VE{bit} dc = {vdd * ((word >> bit) & 1)}" for bit in range(4)]
        deck += [
            f"dc VX {-PIN_SWING_V} {PIN_SWING_V + PIN_STEP_V / 2} {PIN_STEP_V} "
            f"ITAIL {currents[0]:.6g} {currents[-1] + (currents[1] - currents[0]) / 2:.6g} "
            f"{currents[1] - currents[0]:.6g}",
            "let drive = (i(VI2) - i(VI1)) / 2",
            f"wrdata static{index}.dat drive",
        ]
    deck += [".endc", ".end", ""]
    bench.run_ngspice("\n".join(deck), workdir, "driver_static")
    fits = []
    for index, (_, _, low, high) in enumerate(configurations):
        currents = tail_points(low, high)
        table = read_columns(workdir / f"static{index}.dat", ["drive"])
        if table["drive"].size != points * currents.size:
            raise bench.BenchError(f"driver sweep {index} gave {table['drive'].size} points, "
                                   f"expected {points * currents.size}")
        pin = table["sweep"].reshape(currents.size, points)
        drive = table["drive"].reshape(currents.size, points)
        fits.append((currents, [fit_curve(2 * pin[row], drive[row]) for row in range(currents.size)]))
    return fits


def tail_points(low, high):
    return np.linspace(0.95 * low, 1.05 * high, TAIL_POINTS)


def driver_dynamic(workdir, configurations):
    """In-phase fundamental of the drivers' current at 4 MHz and the target amplitude.

    The tank voltage is a 4 MHz sine of TARGET_VPP; the tail current and the
    slice word step through DYNAMIC_POINTS currents of each configuration.
    Newly switched slices settle slowly at slow and -40 C, so the first hold
    of each configuration is longer. The in-phase part is taken over the last
    cycle of each hold, and must agree with the cycle before it, or the hold
    had not settled; the quadrature part is the mean of both.
    """
    steps = []
    for _, word, low, high in configurations:
        for index, current in enumerate(np.linspace(low, high, DYNAMIC_POINTS)):
            steps.append((word, current, DYNAMIC_HOLD_S + (DYNAMIC_SETTLE_S if index == 0 else 0)))
    ends = np.cumsum([hold for _, _, hold in steps])

    def pwl(values):
        pairs = []
        for index, value in enumerate(values):
            start = ends[index - 1] if index else 0.0
            pairs += [f"{start + (2e-9 if index else 0):.9g} {value:.6g}", f"{ends[index]:.9g} {value:.6g}"]
        return f"pwl({' '.join(pairs)})"

    lines = [line for line in driver_lines() if not line.startswith(("VE", "ITAIL"))]
    lines += ["ITAIL vdd ita_src " + pwl([current for _, current, _ in steps])]
    lines += [f"BE{bit} e{bit} 0 V = {{vdd}} * v(eword{bit})" for bit in range(4)]
    lines += [f"VW{bit} eword{bit} 0 " + pwl([(word >> bit) & 1 for word, _, _ in steps]) for bit in range(4)]
    deck = bench.deck_head("drivers at 4 MHz", workdir) + lines + [
        f"VX x 0 dc 0 sin(0 {TARGET_VPP / 4} {DRIVE_HZ:g})",
        ".control",
        "set num_threads=1",
        "save v(x) i(VI1) i(VI2)",
        "option reltol=2e-3",
        f"tran 2.5n {ends[-1]:.9g} 0 2.5n",
        "let drive = (i(VI2) - i(VI1)) / 2",
        f"let inphase = drive * sin(2 * pi * {DRIVE_HZ:g} * time)",
        f"let quadrature = drive * cos(2 * pi * {DRIVE_HZ:g} * time)",
    ]
    cycle = 1 / DRIVE_HZ
    for index, end in enumerate(ends):
        deck += [f"meas tran early{index} avg inphase from={end - 2 * cycle:.9g} to={end - cycle:.9g}",
                 f"meas tran late{index} avg inphase from={end - cycle:.9g} to={end:.9g}",
                 f"meas tran quadrature{index} avg quadrature from={end - 2 * cycle:.9g} to={end:.9g}",
                 f'echo "dynamic {index} $&early{index} $&late{index} $&quadrature{index}"']
    deck += [".endc", ".end", ""]
    text = bench.run_ngspice("\n".join(deck), workdir, "driver_dynamic", ends[-1])
    results = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "dynamic":
            early, late, quadrature = (2 * float(field) for field in fields[2:])
            if abs(late / early - 1) > DYNAMIC_SETTLED:
                raise bench.BenchError(f"the 4 MHz driver run had not settled at hold {fields[1]} "
                                       f"({1e6 * early:.2f} then {1e6 * late:.2f} uA)")
            results[int(fields[1])] = (late, quadrature)
    if sorted(results) != list(range(len(steps))):
        raise bench.BenchError(f"the 4 MHz driver run measured {len(results)} of {len(steps)} holds")
    return [(word, current) + results[index] for index, (word, current, _) in enumerate(steps)]


def driver_model(dac, static, dynamic, configurations):
    """Driver parameters at each code from the two driver runs.

    Within a slice configuration the limit over the tail current, V0 and G
    are interpolated in the logarithm of the tail current. The 4 MHz run
    scales each configuration's limit by its in-phase fundamental against
    the static curve's, at the same tail current and amplitude.
    """
    codes = dac.codes
    limit = np.zeros(codes.size)
    v0 = np.zeros(codes.size)
    conductance = np.zeros(codes.size)
    factors = []
    for (members, word, _, _), (currents, fits) in zip(configurations, static):
        ratio = np.array([fit[0] for fit in fits]) / currents
        softness = np.array([fit[1] for fit in fits])
        output = np.array([fit[2] for fit in fits])

        def at(current, values):
            return np.interp(np.log(current), np.log(currents), values)
        measured = [(current, inphase) for step_word, current, inphase, _ in dynamic if step_word == word]
        scale = []
        for current, inphase in measured:
            probe = Driver(np.array([at(current, ratio) * current]), np.array([at(current, softness)]),
                           np.array([at(current, output)]))
            static_fundamental = probe.fundamental(np.array([FIRST_CODE]), np.array([TARGET_VPP / 2]))[0]
            scale.append(inphase / static_fundamental)
        factors += [(word, current, value) for (current, _), value in zip(measured, scale)]
        tails = dac.tail(members)
        index = members - FIRST_CODE
        dynamic_scale = np.interp(np.log(tails), np.log([current for current, _ in measured]), scale)
        limit[index] = at(tails, ratio) * tails * dynamic_scale
        v0[index] = at(tails, softness)
        conductance[index] = at(tails, output)
    return Driver(limit, v0, conductance), factors


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------
def detector_line(workdir):
    """VDET - VREF at three amplitudes, VREF, and the rectifier's tank load.

    A 4 MHz differential sine through 50 ohm holds each amplitude for 20 us,
    so that both filter sections settle to 0.3 % of each step.
    The load is the power drawn from both sources, as a conductance across
    the tank.
    """
    holds = []
    for index, vpp in enumerate(DETECTOR_VPP):
        start = index * DETECTOR_HOLD_S
        holds += [f"{start + (2e-9 if index else 0):.9g} {vpp / 4}", f"{start + DETECTOR_HOLD_S:.9g} {vpp / 4}"]
    stop = len(DETECTOR_VPP) * DETECTOR_HOLD_S
    deck = bench.deck_head("detector at three amplitudes", workdir) + rectifier_lines() + [
        f"VENV env 0 PWL({' '.join(holds)})",
        "B1 s1 0 V = {vdd/2} + v(env) * sin(2*pi*4e6*time)",
        "B2 s2 0 V = {vdd/2} - v(env) * sin(2*pi*4e6*time)",
        "VS1 s1 r1 0",
        "VS2 s2 r2 0",
        "R1 r1 lc1 50",
        "R2 r2 lc2 50",
        f".ic v(vdet)={{vdd/2 + {DETECTOR_GUESS_V}}} v(xrect.f1)={{vdd/2 + {DETECTOR_GUESS_V}}}",
        ".control",
        "set num_threads=1",
        "save v(vdet) v(vref) v(lc1) v(lc2) i(VS1) i(VS2) v(vdd)",
        f"tran 5n {stop} 0 5n",
        "let level = v(vdet) - v(vref)",
        "let power = (v(lc1) - v(vdd)/2) * i(VS1) + (v(lc2) - v(vdd)/2) * i(VS2)",
    ]
    for index in range(len(DETECTOR_VPP)):
        end = (index + 1) * DETECTOR_HOLD_S
        begin = end - (DETECTOR_HOLD_S - DETECTOR_SETTLED_S)
        deck += [f"meas tran level{index} avg level from={begin:.9g} to={end:.9g}",
                 f"meas tran power{index} avg power from={begin:.9g} to={end:.9g}",
                 f'echo "detector_level{index} = $&level{index}"',
                 f'echo "detector_power{index} = $&power{index}"']
    deck += [
        f"meas tran reference avg v(vref) from={DETECTOR_SETTLED_S:.9g} to={DETECTOR_HOLD_S:.9g}",
        'echo "detector_vref = $&reference"',
        ".endc", ".end", ""]
    text = bench.run_ngspice("\n".join(deck), workdir, "detector_line")
    levels = [bench.figure(text, f"detector_level{index}") for index in range(len(DETECTOR_VPP))]
    powers = [bench.figure(text, f"detector_power{index}") for index in range(len(DETECTOR_VPP))]
    gain, offset = fit_line(DETECTOR_VPP, levels)
    loads = [2 * power / (vpp / 2) ** 2 for power, vpp in zip(powers, DETECTOR_VPP)]
    return gain, offset, float(np.mean(loads)), bench.figure(text, "detector_vref"), levels


def detector_filter_noise(workdir):
    """Filter poles and output noise of the rectifier held at one polarity.

    LC1 sits 0.3 V above VMID and LC2 0.3 V below, so RX follows LC1. The
    noise is integrated over 1 Hz to 100 MHz; because the rectifier switches
    in operation, this is an estimate.
    """
    deck = bench.deck_head("detector filter and noise", workdir) + rectifier_lines() + [
        "V1 s1 0 dc {vdd/2 + 0.3} ac 1",
        "V2 s2 0 dc {vdd/2 - 0.3}",
        "R1 s1 lc1 50",
        "R2 s2 lc2 50",
        ".control",
        "set num_threads=1",
        "ac dec 20 1k 10Meg",
        "let response = mag(v(vdet) - v(vref))",
        "wrdata filter.dat response",
        f"noise v(vdet,vref) V1 dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot noise2",
        "let total = onoise_total",
        'echo "detector_noise_v = $&total"',
        ".endc", ".end", ""]
    text = bench.run_ngspice("\n".join(deck), workdir, "detector_noise")
    table = read_columns(workdir / "filter.dat", ["response"])
    taus = fit_two_poles(table["sweep"], table["response"])
    noise = bench.figure(text, "detector_noise_v")
    if not noise > 0:
        raise bench.BenchError(f"the detector noise is {noise}, so the resistors made no noise")
    return taus, noise


# ---------------------------------------------------------------------------
# Window comparator
# ---------------------------------------------------------------------------
def window_at(workdir, level, reference, codes, name):
    """Thresholds at the corner's own supply and temperature."""
    return Window(bench.window_thresholds(workdir, level, reference, codes, name, trim_point=False))


# ---------------------------------------------------------------------------
# Whole circuit at a fixed code
# ---------------------------------------------------------------------------
def fixed_code_run(workdir, vdd, q, code, kick_vpp, stop_s):
    """Core and tank held at one code, started at kick_vpp; returns vd against time."""
    ties = [f"RC{pin} {'vdd' if bit else '0'} {pin} 1k" for pin, bit in zip(bench.CODE_PINS, code_bits(code))]
    deck = bench.deck_head("whole circuit at a fixed code", workdir) + \
        startup_bench.core_lines(q, "en", kick_vpp / 2) + ["REN vdd en 1k"] + ties + [
        ".control",
        "set num_threads=1",
        "save v(lc1) v(lc2)",
        "option reltol=2e-3",
        f"tran 5n {stop_s:.9g} 0 10n",
        "let vd = v(lc1) - v(lc2)",
        "wrdata fixed_code.dat vd",
        "rusage time",
        ".endc", ".end", ""]
    bench.run_ngspice("\n".join(deck), workdir, "fixed_code", stop_s)
    table = read_columns(workdir / "fixed_code.dat", ["vd"])
    return table["sweep"], table["vd"]

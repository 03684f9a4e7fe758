#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# window_drift.py : window centre drift from its trim point
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import top_bench as bench  # noqa: E402

TARGET_VPP = bench.TARGET_VPP
LEVEL_GUESS_V = 0.19
HOLD_S = 40e-6
EARLY_S = (24e-6, 32e-6)
LATE_S = (32e-6, 40e-6)
SETTLED = 2e-3


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def centre_vpp(high, low, level):
    """Window centre as an input amplitude (Vpp).

    high and low are the thresholds in VDET - VREF, and level is the detector
    reading of a TARGET_VPP sine at the same supply and temperature.
    """
    values = (high, low, level)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"thresholds and level must be finite numbers, got {values}")
    if level <= 0:
        raise MeasureError(f"detector level {level} V, so the detector gives no reading")
    if not 0 < low < high:
        raise MeasureError(f"thresholds {low} V and {high} V are not a window")
    return TARGET_VPP * 0.5 * (high + low) / level


def drift_pct(trim_centre, corner_centre):
    """Signed shift of the window centre from its trim point, in % of TARGET_VPP."""
    for value in (trim_centre, corner_centre):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"window centre {value} Vpp is not a positive number")
    return 100 * (corner_centre - trim_centre) / TARGET_VPP


def settled_level(early, late):
    """The later of two mean levels, if it agrees with the earlier one to SETTLED."""
    for value in (early, late):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"detector level {value} V is not a positive number")
    if abs(late / early - 1) > SETTLED:
        raise MeasureError(f"the detector had not settled ({1e3 * early:.3f} then {1e3 * late:.3f} mV)")
    return late


# ---------------------------------------------------------------------------
# Detector at the target amplitude
# ---------------------------------------------------------------------------
def detector_level(workdir, trim_point):
    """VDET - VREF and VREF with a TARGET_VPP, 4 MHz differential sine.

    The same set-up as the trim's, but both filter sections start near their
    final level and are read after 32 us. From VDET = VREF the slower filter
    pole (about 3.3 us) leaves 0.7 % of the level unsettled at 16 to 20 us.
    """
    vdd = bench.TRIM_VDD if trim_point else float(os.environ["SIGNOFF_VDD"])
    amplitude = TARGET_VPP / 4
    deck = bench.deck_head("detector at the target amplitude, settled", workdir)
    if trim_point:
        deck += [f".param vdd={bench.TRIM_VDD}", f".temp {bench.TRIM_TEMP}"]
    deck += [
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 1u",
        "RREF vdd iref 100Meg",
        "VEN en 0 {vdd}",
        f"V1 s1 0 dc 0 sin({vdd / 2} {amplitude} 4Meg)",
        f"V2 s2 0 dc 0 sin({vdd / 2} {-amplitude} 4Meg)",
        "R1 s1 lc1 50",
        "R2 s2 lc2 50",
        f"CP1 lc1 0 {bench.PAD_F}",
        f"CP2 lc2 0 {bench.PAD_F}",
        "XBIAS vdd 0 iref ib_dac ib_ref ib_rect ib_wcmp escdrv_bias",
        "RDAC vdd ib_dac 1Meg",
        "RWCMP vdd ib_wcmp 1Meg",
        "XREF vdd 0 ib_ref vmid vmid escdrv_refbuf",
        "XRECT vdd 0 en ib_rect lc1 lc2 vdet vref escdrv_rect",
        f".ic v(vdet)={{vdd/2 + {LEVEL_GUESS_V}}} v(xrect.f1)={{vdd/2 + {LEVEL_GUESS_V}}}",
        ".control",
        "set num_threads=1",
    ]
    if trim_point:
        deck.append(f"option temp={bench.TRIM_TEMP}")
    deck += [
        "save v(vdet) v(vref)",
        f"tran 5n {HOLD_S:g} 0 5n",
        "let vdiff = v(vdet) - v(vref)",
        f"meas tran early avg vdiff from={EARLY_S[0]:g} to={EARLY_S[1]:g}",
        f"meas tran late avg vdiff from={LATE_S[0]:g} to={LATE_S[1]:g}",
        f"meas tran ref avg v(vref) from={LATE_S[0]:g} to={LATE_S[1]:g}",
        'echo "level_early = $&early"',
        'echo "level_late = $&late"',
        'echo "reference = $&ref"',
        ".endc", ".end", ""]
    name = "trim_detector" if trim_point else "corner_detector"
    text = bench.run_ngspice("\n".join(deck), workdir, name)
    level = settled_level(bench.figure(text, "level_early"), bench.figure(text, "level_late"))
    return level, bench.figure(text, "reference")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])

    bench.progress("trim at 27 C and 1.8 V")
    trim_level, trim_reference = detector_level(workdir, trim_point=True)
    trim, (trim_high, trim_low) = bench.choose_trim(workdir, trim_level, trim_reference)
    trim_centre = centre_vpp(trim_high, trim_low, trim_level)

    bench.progress("detector and window at the corner")
    corner_level, corner_reference = detector_level(workdir, trim_point=False)
    high, low = bench.window_thresholds(workdir, corner_level, corner_reference, [trim], "corner_window",
                                        trim_point=False)[trim]
    corner_centre = centre_vpp(high, low, corner_level)

    print(f"trim_code = {trim}")
    print(f"trim_level_mv = {1e3 * trim_level:.3f}")
    print(f"corner_level_mv = {1e3 * corner_level:.3f}")
    print(f"trim_centre_vpp = {trim_centre:.5f}")
    print(f"corner_centre_vpp = {corner_centre:.5f}")
    print(f"window_drift_pct = {drift_pct(trim_centre, corner_centre):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasureError, KeyError) as error:
        print(f"window_drift failed: {error}", file=sys.stderr)
        sys.exit(1)

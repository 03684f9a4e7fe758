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


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"])

    bench.progress("trim at 27 C and 1.8 V")
    trim_level, trim_reference = bench.detector_signal(workdir, trim_point=True)
    trim, (trim_high, trim_low) = bench.choose_trim(workdir, trim_level, trim_reference)
    trim_centre = centre_vpp(trim_high, trim_low, trim_level)

    bench.progress("detector and window at the corner")
    corner_level, corner_reference = bench.detector_signal(workdir, trim_point=False)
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

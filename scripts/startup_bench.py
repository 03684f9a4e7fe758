#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup_bench.py : start-up from tank noise at START = 127
# ---------------------------------------------------------------------------
"""Command bench of the start-up row.

A co-simulated logic block runs one analysis only, so the noise of the idle
tank is taken in a deck of its own (code held by sources, EN low), and the
start-up transient with the logic follows with a seeded noise source of that
density. Prints t_osc_us, t_tail_us and noise_a_per_rthz.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import top_bench as bench  # noqa: E402

NOISE_STEP = 10e-9
EN_TIME = 1e-6
STOP_TIME = 12e-6
START = 127


def core_lines(q, en_node, kick_v=0.0):
    tank = f"XTANK lc1 lc2 escdrv_tank q={q}" + (f" kick={kick_v:.6f}" if kick_v else "")
    return [
        "VDD vdd 0 {vdd}",
        "IREF vdd iref 1u",
        "RREF vdd iref 100Meg",
        f"VWREF wref_src 0 {bench.VWREF}",
        "RWREF wref_src wref 10k",
        "RT0 0 t0 1k", "RT1 0 t1 1k", "RT2 0 t2 1k", "RT3 0 t3 1k", "RT4 vdd t4 1k",
        f"XCORE vdd 0 {en_node} iref wref t0 t1 t2 t3 t4",
        "+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 cmp_hi cmp_lo lc1 lc2 escdrv_core",
        tank,
    ]


def noise_density(workdir, q):
    """Input-referred current noise across the idle tank at 4 MHz."""
    names = ["d0", "d1", "d2", "e0", "e1", "e2", "e3"] + [f"f{k}" for k in range(7)]
    ties = [f"RC{name} {'vdd' if bit else '0'} {name} 1k"
            for name, bit in zip(names, bench.code_bits(START))]
    deck = bench.deck_head("idle tank noise", workdir) + core_lines(q, "en") + ties + [
        "REN 0 en 1k",
        "IPROBE lc1 lc2 dc 0 ac 1",
        ".control",
        "noise v(lc1,lc2) IPROBE lin 21 3.5Meg 4.5Meg",
        "setplot noise1",
        "let density = inoise_spectrum[10]",
        'echo "noise_a_per_rthz = $&density"',
        ".endc", ".end", ""]
    text = bench.run_ngspice("\n".join(deck), workdir, "noise")
    return bench.figure(text, "noise_a_per_rthz")


def startup(workdir, q, density):
    """EN edge with the logic running; returns the transient's figures."""
    amplitude = density * (1 / (2 * NOISE_STEP)) ** 0.5
    clock = 1e-6
    deck = bench.deck_head("start-up from noise", workdir, with_logic=True) + core_lines(q, "en") + [
        # sine clock, as in the top bench, to keep pulse corners out of the time steps
        f"VCLK clk_src 0 dc 0 sin({{vdd/2}} {{vdd/2}} {1 / clock} 0 0 -90)",
        "RCLK clk_src clk 1k",
        "VRST rst_src 0 PWL(0 0 0.2u 0 0.202u {vdd})",
        "RRST rst_src rst_n 1k",
        f"VEN en_src 0 PWL(0 0 {EN_TIME} 0 {EN_TIME + 2e-9} {{vdd}})",
        "REN en_src en 1k",
        "RSTART vdd start 1k",
        "XLOGIC clk rst_n en start start start start start start start cmp_hi cmp_lo",
        "+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 c0 c1 c2 c3 c4 c5 c6 escdrv_logic",
        "* seeded tank noise, a unit Gaussian sample every 10 ns",
        f"VRND rnd 0 dc 0 trrandom(2 {NOISE_STEP} 0 1)",
        f"BNOISE lc1 lc2 I = {amplitude} * v(rnd)",
        ".control",
        "set xtrtol=7",
        "save v(lc1) v(lc2) v(xcore.ita)",
        f"tran 2n {STOP_TIME} 0 5n",
        "let vd = v(lc1) - v(lc2)",
        "let ita = v(xcore.ita)",
        "wrdata startup.dat vd ita",
        ".endc", ".end", ""]
    bench.run_ngspice("\n".join(deck), workdir, "startup")
    table = bench.measure.read_wrdata(workdir / "startup.dat", ["vd", "ita"])
    return table


def first_time(time, values, level, after):
    for index in range(1, len(time)):
        if time[index] > after and abs(values[index]) >= level:
            return time[index]
    raise bench.BenchError(f"the signal never reached {level} after {after:g} s")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    q = float(os.environ.get("SIGNOFF_Q", "100"))
    bench.require_logic()
    density = noise_density(workdir, q)
    print(f"noise_a_per_rthz = {density:.4e}")
    table = startup(workdir, q, density)
    time = table["time"]
    oscillation = first_time(time, table["vd"], 0.1, EN_TIME)
    settled = bench.measure.settling_time(time, table["ita"], 0.05, EN_TIME)
    print(f"t_osc_us = {(oscillation - EN_TIME) * 1e6:.3f}")
    print(f"t_tail_us = {(settled - EN_TIME) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.measure.MeasureError, KeyError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)

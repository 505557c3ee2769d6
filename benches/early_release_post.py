#!/usr/bin/env python3
"""Figures of the early-release bench: wake timing and the coarse code."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from seaglass_therm.measure import (code_from_bits, crossings, logic, one_crossing,  # noqa: E402
                                    read_table, rearm_count, sample, stray_changes)

SAR_CYCLES = 15
PERIOD = 20e-6
PHASE_END = 100e-9
LOGIC_READ = 1e-6


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    half = float(os.environ["SIGNOFF_VDDD"]) / 2
    wave = read_table(os.path.join(run_dir, "early_release.txt"))
    time = wave["time"]

    release = one_crossing(time, wave["v(pd)"], half, False, "pd release")
    start = one_crossing(time, wave["v(init)"], half, False, "first SAR step")
    coarse_end = one_crossing(time, wave["v(bypass)"], half, False, "end of the SAR")
    if not math.isclose(coarse_end - start, SAR_CYCLES * PERIOD, rel_tol=0.01):
        raise SystemExit(f"SAR took {(coarse_end - start) * 1e6:.1f} us")

    # X at the sampling instants of the SAR trials
    edges = np.concatenate([crossings(time, wave["v(clk)"], half, rising=True),
                            crossings(time, wave["v(clk)"], half, rising=False)])
    ends = np.sort(edges[(edges > start + 1e-6) & (edges < coarse_end - 1e-6)]) - PHASE_END
    ve1 = sample(time, wave["v(xana.ve1)"], ends)
    ve5 = sample(time, wave["v(xana.ve5)"], ends)
    x_first = ve1[:2].mean() / (ve5[:2] - ve1[:2]).mean()
    x_true = ve1.mean() / (ve5 - ve1).mean()
    read = coarse_end + LOGIC_READ
    coarse = code_from_bits([logic(time, wave[f"v(c{i})"], [read], half)[0]
                             for i in range(4, -1, -1)])

    print(f"first_step_us = {(start - release) * 1e6:.2f}")
    print(f"coarse_code = {coarse}")
    print(f"x_true = {x_true:.4f}")
    print(f"x_first_step = {x_first:.4f}")
    print(f"coarse_error = {coarse - math.floor(x_true)}")

    decisions = read_table(os.path.join(run_dir, "early_release_decisions.txt"))
    vdda = float(os.environ["SIGNOFF_VDD"])
    print(f"bs_stray = {stray_changes(decisions, vdda)}")
    print(f"rearm = {rearm_count(decisions, vdda)}")


if __name__ == "__main__":
    main()

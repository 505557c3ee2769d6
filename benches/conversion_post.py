#!/usr/bin/env python3
"""Figures of the conversion bench from its waveform record."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from seaglass_therm.decoder import decode_x, x_error_to_degc  # noqa: E402
from seaglass_therm.measure import (code_from_bits, crossings, logic, one_crossing,  # noqa: E402
                                    peak_abs, read_table, sample, settle_time,
                                    vbe_tolerance_for_current)

FINE_CYCLES = 100
# Samples are taken this long before a clock edge, at the end of a phase.
PHASE_END = 100e-9
# Logic levels are read this long after the rising edge that sets them.
LOGIC_READ = 1e-6


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    wave = read_table(os.path.join(run_dir, "conversion.txt"))
    time = wave["time"]
    half = vddd / 2

    def level(name, instants):
        return logic(time, wave[f"v({name})"], instants, half)

    rises = crossings(time, wave["v(clk)"], half, rising=True)
    falls = crossings(time, wave["v(clk)"], half, rising=False)
    release = one_crossing(time, wave["v(pd)"], half, False, "pd release")
    start = one_crossing(time, wave["v(init)"], half, False, "first SAR step")
    finish = one_crossing(time, wave["v(done)"], half, True, "end of conversion")

    # Fine bits: bit_valid is high for one cycle after each fine decision
    edges = rises[(rises > start) & (rises < finish + 1e-6)]
    reads = edges + LOGIC_READ
    valid = level("bitv", reads)
    bits = level("bit", reads)[valid == 1]
    coarse = code_from_bits([level(f"c{i}", [finish + LOGIC_READ])[0] for i in range(4, -1, -1)])
    x_code = decode_x(coarse, [int(b) for b in bits], FINE_CYCLES)

    # Fine window: the cycles whose bits were counted
    fine_edges = edges[valid == 1]
    first = fine_edges[0] - 20e-6
    last = fine_edges[-1]
    phi1_ends = falls[(falls > first) & (falls < last)] - PHASE_END
    phi2_ends = rises[(rises > first + 1e-6) & (rises <= last + 1e-9)] - PHASE_END
    ends = np.concatenate([phi1_ends, phi2_ends])
    ve1 = sample(time, wave["v(xana.ve1)"], ends)
    ve5 = sample(time, wave["v(xana.ve5)"], ends)
    vbe = float(np.mean(ve1))
    dvbe = float(np.mean(ve5 - ve1))
    x_true = vbe / dvbe
    x_error = x_code - x_true

    # Wake-up: bias within 1 % (VBE of the unit branch) and the first SAR step started.
    # ve1 is sampled once a cycle, so the bias time is the first sample found settled.
    awake = falls[(falls > release) & (falls < last)] - PHASE_END
    ve1_awake = sample(time, wave["v(xana.ve1)"], awake)
    bias_settled = settle_time(awake, ve1_awake, float(np.mean(ve1[:len(phi1_ends)])),
                               vbe_tolerance_for_current(temp_c, 0.01))
    wake = max(start, bias_settled) - release

    # Integrator swings in the fine loop: x1 valid at the end of phi2, x2 at the end of phi1
    x1 = sample(time, wave["v(xana.o1p)"] - wave["v(xana.o1n)"], phi2_ends)
    x2 = sample(time, wave["v(xana.xint2.o2p)"] - wave["v(xana.xint2.o2n)"], phi1_ends)
    range_err = level("rerr", [finish + LOGIC_READ])[0]

    print(f"x_code = {x_code:.5f}")
    print(f"x_true = {x_true:.5f}")
    print(f"vbe_mv = {vbe * 1e3:.3f}")
    print(f"dvbe_mv = {dvbe * 1e3:.4f}")
    print(f"coarse_code = {coarse}")
    print(f"coarse_error = {coarse - math.floor(x_true)}")
    print(f"fine_bits = {len(bits)}")
    print(f"range_err = {range_err}")
    print(f"x_error_degc = {abs(x_error_to_degc(x_error, x_true)):.4f}")
    print(f"wake_us = {wake * 1e6:.2f}")
    print(f"bias_settled_by_us = {(bias_settled - release) * 1e6:.2f}")
    print(f"first_step_us = {(start - release) * 1e6:.2f}")
    print(f"int1_swing_mv = {peak_abs(x1) * 1e3:.1f}")
    print(f"int2_swing_mv = {peak_abs(x2) * 1e3:.1f}")
    print("bitstream " + "".join(str(int(b)) for b in bits))


if __name__ == "__main__":
    main()

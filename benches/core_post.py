#!/usr/bin/env python3
"""Figures of the core mismatch bench from its operating points at -40, 27 and 85 C."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from seaglass_therm.decoder import trimmed_celsius  # noqa: E402
from seaglass_therm.measure import BOLTZMANN_OVER_Q, WaveformError, read_table  # noqa: E402

TRIM_CELSIUS = 27.0
COLD_CELSIUS = -40.0
HOT_CELSIUS = 85.0
COLUMNS = ["temp-sweep", "vbe", "dvbe", "i1", "i5"]
# A dVBE this far from VT ln 5 is a wrong operating point, not mismatch.
DVBE_TOLERANCE = 0.05


class Point:
    """One operating point written by the deck."""

    def __init__(self, run_dir, name, celsius):
        path = os.path.join(run_dir, f"core_{name}.txt")
        table = read_table(path)
        if list(table) != COLUMNS:
            raise WaveformError(f"{path} does not hold {' '.join(COLUMNS)}")
        match = np.nonzero(np.isclose(table["temp-sweep"], celsius))[0]
        if len(match) != 1:
            raise WaveformError(f"{path} has no single point at {celsius} C")
        self.vbe, self.dvbe, current1, current5 = (table[column][match[0]] for column in COLUMNS[1:])
        thermal = BOLTZMANN_OVER_Q * (celsius + 273.15)
        if abs(self.dvbe / (thermal * math.log(5)) - 1) > DVBE_TOLERANCE:
            raise WaveformError(f"dVBE {self.dvbe * 1e3:.2f} mV at {celsius} C is far from VT ln 5")
        if not current1 > 0 or not current5 > 0:
            raise WaveformError(f"{path}: emitter currents {current1} and {current5}")
        # dVBE that an exact 1:5 ratio would give with the same PNPs
        self.ratio_share = thermal * math.log(current5 / (5 * current1))
        self.dvbe_exact = self.dvbe - self.ratio_share

    def x(self):
        return self.vbe / self.dvbe

    def x_exact(self):
        return self.vbe / self.dvbe_exact


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")

    # ngspice falls back to a transient op when Newton fails, and that op may not have settled.
    with open(os.path.join(run_dir, "run.log")) as handle:
        if "Transient op started" in handle.read():
            raise WaveformError("an operating point fell back to a transient op")

    trim = Point(run_dir, "hot", TRIM_CELSIUS)
    if not np.isclose(Point(run_dir, "cold", TRIM_CELSIUS).dvbe, trim.dvbe, rtol=1e-6):
        raise WaveformError("the two sweeps disagree at 27 C")

    print(f"dvbe_mv = {trim.dvbe * 1e3:.5f}")
    print(f"x = {trim.x():.6f}")
    print(f"ratio_dvbe_uv = {trim.ratio_share * 1e6:.3f}")
    for name, celsius in (("cold", COLD_CELSIUS), ("hot", HOT_CELSIUS)):
        point = Point(run_dir, name, celsius)
        everything = trimmed_celsius(point.x(), trim.x(), TRIM_CELSIUS) - celsius
        exact = trimmed_celsius(point.x_exact(), trim.x_exact(), TRIM_CELSIUS) - celsius
        print(f"core_trim_{name}_degc = {everything - exact:.5f}")
        print(f"emitter_trim_{name}_degc = {everything:.5f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Figures of the dac bench: unit ratio errors and the trimmed temperature error."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from seaglass_therm import dac  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(run_dir, "run.log"), encoding="utf-8") as log:
        charges = dac.parse_charges(log.read())

    cold = dac.trim_error(charges, dac.COLD_CELSIUS)
    hot = dac.trim_error(charges, dac.HOT_CELSIUS)
    print(f"unit_error_pct = {dac.unit_error_pct(charges):.5f}")
    print(f"vbe_unit_error_pct = {dac.vbe_unit_error_pct(charges):.5f}")
    print(f"dac_trim_cold_degc = {cold:.5f}")
    print(f"dac_trim_hot_degc = {hot:.5f}")
    print(f"trim_error_degc = {max(abs(cold), abs(hot)):.5f}")


if __name__ == "__main__":
    main()

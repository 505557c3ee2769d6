"""What the DAC's unit charges do to X and to the trimmed temperature."""
import math
import re
from collections.abc import Sequence

from . import constants
from .decoder import GUARD_HIGH, GUARD_LOW, trimmed_celsius

UNITS = 31
DVBE_UNITS = 28
TRIM_CELSIUS = 27.0
COLD_CELSIUS = -40.0
HOT_CELSIUS = 85.0

CHARGE_LINE = re.compile(r"^\s*q(\d+)_ppb\s*=\s*(\S+)\s*$")


class ChargeError(ValueError):
    """The unit charges are missing or cannot be used."""


def check_charges(charges: Sequence[float]) -> list[float]:
    """Charges of units 0 to 30, each finite and of one sign with the others."""
    try:
        values = [float(q) for q in charges]
    except (TypeError, ValueError) as error:
        raise ChargeError(f"unit charges are not numbers: {error}") from None
    if len(values) != UNITS:
        raise ChargeError(f"expected {UNITS} unit charges, got {len(values)}")
    for unit, value in enumerate(values):
        if not math.isfinite(value) or value <= 0:
            raise ChargeError(f"unit {unit} has charge {value!r}")
    return values


def normalised(charges: Sequence[float]) -> list[float]:
    """Charges scaled so that the mean of the dVBE units 1 to 28 is 1."""
    values = check_charges(charges)
    mean = sum(values[1:DVBE_UNITS + 1]) / DVBE_UNITS
    return [value / mean for value in values]


def x_true(celsius: float) -> float:
    """VBE/dVBE of the typical core, interpolated in the fit's sweep."""
    sweep = constants.VBE_SWEEP
    for (t0, vbe0, dvbe0), (t1, vbe1, dvbe1) in zip(sweep, sweep[1:]):
        if t0 <= celsius <= t1:
            share = (celsius - t0) / (t1 - t0)
            vbe = vbe0 + share * (vbe1 - vbe0)
            dvbe = dvbe0 + share * (dvbe1 - dvbe0)
            return vbe / dvbe
    raise ChargeError(f"{celsius} degC is outside the VBE sweep")


def x_code(charges: Sequence[float], x: float) -> float:
    """X read by the fine loop at coarse code n = floor(x).

    The loop moves units 1..n-1 every cycle and units n..n+2 when bs is high,
    so its bit density balances q0*X against those charges.
    """
    q = normalised(charges)
    n = math.floor(x)
    low, high = n - GUARD_LOW, n + GUARD_HIGH
    if low < 0 or high > UNITS - 1:
        raise ChargeError(f"X = {x} leaves the DAC's range")
    fixed = sum(q[1:low + 1])
    moving = sum(q[low + 1:high + 1])
    return low + (GUARD_LOW + GUARD_HIGH) * (q[0] * x - fixed) / moving


def trim_error(charges: Sequence[float], celsius: float) -> float:
    """Temperature error at `celsius` after a one-point trim at 27 degC."""
    x, x_trim = x_true(celsius), x_true(TRIM_CELSIUS)
    read = trimmed_celsius(x_code(charges, x), x_code(charges, x_trim), TRIM_CELSIUS)
    return read - trimmed_celsius(x, x_trim, TRIM_CELSIUS)


def unit_error_pct(charges: Sequence[float]) -> float:
    """Largest error of units 1 to 30 against the dVBE mean, sign kept."""
    q = normalised(charges)
    return 100 * max((value - 1 for value in q[1:]), key=abs)


def vbe_unit_error_pct(charges: Sequence[float]) -> float:
    return 100 * (normalised(charges)[0] - 1)


def parse_charges(text: str) -> list[float]:
    """Unit charges from lines `q<unit>_ppb = value`, every unit exactly once."""
    found = {}
    for line in text.splitlines():
        match = CHARGE_LINE.match(line)
        if not match:
            continue
        unit = int(match.group(1))
        if unit in found:
            raise ChargeError(f"unit {unit} is printed twice")
        try:
            found[unit] = float(match.group(2))
        except ValueError:
            raise ChargeError(f"garbled charge of unit {unit}: {match.group(2)!r}") from None
    missing = [unit for unit in range(UNITS) if unit not in found]
    if missing:
        raise ChargeError(f"no charge printed for units {missing}")
    return check_charges([found[unit] for unit in range(UNITS)])

import pytest

from seaglass_therm import constants, dac
from seaglass_therm.decoder import trimmed_celsius


def ideal(scale=1.0):
    return [scale] * dac.UNITS


def log_of(charges):
    return "\n".join(f"q{unit}_ppb = {value:.6e}" for unit, value in enumerate(charges))


def test_ideal_array_reads_true_x_and_no_error():
    for celsius in (-40, 27, 85):
        x = dac.x_true(celsius)
        assert dac.x_code(ideal(), x) == pytest.approx(x, abs=1e-12)
    assert dac.trim_error(ideal(2.5), dac.COLD_CELSIUS) == pytest.approx(0, abs=1e-12)
    assert dac.trim_error(ideal(2.5), dac.HOT_CELSIUS) == pytest.approx(0, abs=1e-12)


def test_x_at_trim_interpolates_the_sweep():
    # 27 C lies 2/5 of the way from the 25 C to the 30 C point
    sweep = {row[0]: row[1:] for row in constants.VBE_SWEEP}
    (vbe0, dvbe0), (vbe1, dvbe1) = sweep[25], sweep[30]
    vbe = vbe0 + 0.4 * (vbe1 - vbe0)
    dvbe = dvbe0 + 0.4 * (dvbe1 - dvbe0)
    assert dac.x_true(27) == pytest.approx(vbe / dvbe)
    assert dac.x_true(-40) == pytest.approx(sweep[-40][0] / sweep[-40][1])


def test_known_answer():
    # units 1 and 2 low by 2 and 1 %, unit 15 high by 3 %: the dVBE mean stays 1,
    # and at X = 15.7 (n = 15) units 1..14 sum to 13.97 and units 15..17 to 3.03
    charges = ideal()
    charges[1] = 0.98
    charges[2] = 0.99
    charges[15] = 1.03
    assert dac.x_code(charges, 15.7) == pytest.approx(14 + 3 * (15.7 - 13.97) / 3.03)
    assert dac.unit_error_pct(charges) == pytest.approx(3.0)


def test_error_in_both_signs():
    high, low = ideal(), ideal()
    high[0] = 1.002
    low[0] = 0.998
    cold_high = dac.trim_error(high, dac.COLD_CELSIUS)
    cold_low = dac.trim_error(low, dac.COLD_CELSIUS)
    assert cold_high * cold_low < 0
    assert abs(cold_high) > 1e-3
    assert dac.vbe_unit_error_pct(high) == pytest.approx(0.2)
    assert dac.vbe_unit_error_pct(low) == pytest.approx(-0.2)

    # a VBE unit 0.2 % high reads X 0.2 % high everywhere
    x, x_trim = dac.x_true(-40), dac.x_true(27)
    expected = trimmed_celsius(1.002 * x, 1.002 * x_trim) - trimmed_celsius(x, x_trim)
    assert cold_high == pytest.approx(expected)


def test_parse_round_trip():
    charges = [6.3e7 + 100 * unit for unit in range(dac.UNITS)]
    assert dac.parse_charges("noise\n" + log_of(charges)) == pytest.approx(charges)


@pytest.mark.parametrize("text", [
    "",
    log_of(ideal(6.3e7)[:-1]),
    log_of(ideal(6.3e7)).replace("q7_ppb = 6.300000e+07", "q7_ppb = 6.3e+07x"),
    log_of(ideal(6.3e7)).replace("q7_ppb = 6.300000e+07", "q7_ppb = nan"),
    log_of(ideal(6.3e7)).replace("q7_ppb = 6.300000e+07", "q7_ppb = -6.3e+07"),
    log_of(ideal(6.3e7)) + "\nq3_ppb = 6.3e+07",
])
def test_missing_or_garbled_log_raises(text):
    with pytest.raises(dac.ChargeError):
        dac.parse_charges(text)


def test_bad_charges_raise():
    with pytest.raises(dac.ChargeError):
        dac.x_code(ideal()[:30], 15.7)
    with pytest.raises(dac.ChargeError):
        dac.x_code(["a"] * dac.UNITS, 15.7)
    with pytest.raises(dac.ChargeError):
        dac.x_code(ideal(), 29.5)
    with pytest.raises(dac.ChargeError):
        dac.x_true(90)

import numpy as np
import pytest

from seaglass_therm.decoder import decode_x
from seaglass_therm.measure import (WaveformError, code_from_bits, crossings, logic, one_crossing,
                                    peak_abs, read_conversion, read_table, rearm_count, sample,
                                    settle_time, stray_changes, vbe_tolerance_for_current)


def test_crossings_find_edges_with_sign():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 0.0, 1.8)
    rise = crossings(time, square, 0.9, rising=True)
    fall = crossings(time, square, 0.9, rising=False)
    assert rise == pytest.approx([0.995, 2.995], abs=1e-6)
    assert fall == pytest.approx([1.995, 3.995], abs=1e-6)


def test_peak_abs_either_order():
    assert peak_abs([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert peak_abs([-0.1, 0.3, -0.2]) == pytest.approx(0.3)
    with pytest.raises(WaveformError):
        peak_abs([])


def test_settle_time_known_answer():
    times = np.arange(10.0)
    values = np.array([0, 5, 9, 9.9, 10.2, 9.95, 10.01, 10.0, 10.0, 10.0])
    assert settle_time(times, values, 10.0, 0.1) == 5.0
    assert settle_time(times, values, 10.0, 0.02) == 6.0
    with pytest.raises(WaveformError):
        settle_time(times, values[::-1], 10.0, 0.1)


def test_sample_and_bounds():
    time = np.array([0.0, 1.0, 2.0])
    assert sample(time, np.array([0.0, 2.0, 4.0]), [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(WaveformError):
        sample(time, time, [2.5])


def test_vbe_tolerance():
    # 1 % of current at 27 C is about 0.26 mV of VBE
    assert vbe_tolerance_for_current(27, 0.01) == pytest.approx(0.2573e-3, rel=1e-3)


def test_read_table_rejects_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1 2\n")
    assert read_table(good)["v(a)"] == pytest.approx([1, 2])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1 x\n")
    with pytest.raises(WaveformError):
        read_table(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(WaveformError):
        read_table(short)


def test_logic_and_code():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.8, 0.0, 1.8])
    assert list(logic(time, signal, [1.0, 2.0, 3.0], 0.9)) == [1, 0, 1]
    assert code_from_bits([1, 0, 1, 1, 0]) == 22
    assert code_from_bits([0, 1, 1, 0, 1]) == 13
    with pytest.raises(WaveformError):
        code_from_bits([])


def test_one_crossing_needs_exactly_one():
    time = np.linspace(0, 4, 401)
    pulse = np.where((time > 1) & (time < 2), 1.8, 0.0)
    assert one_crossing(time, pulse, 0.9, True, "edge") == pytest.approx(1.005, abs=0.006)
    with pytest.raises(WaveformError):
        one_crossing(time, np.zeros_like(time), 0.9, True, "edge")
    double = np.where((time % 2) > 1, 1.8, 0.0)
    with pytest.raises(WaveformError):
        one_crossing(time, double, 0.9, True, "edge")


def recorded_conversion(bits, code, vddd=1.8, release=40.1e-6, start=120e-6, done=True):
    """Waveforms of a conversion as the whole-macro benches record them, on a 50 ns grid."""
    finish = start + 300e-6 + len(bits) * 20e-6
    time = np.arange(0, finish + 10e-6, 50e-9)

    def step(at, rising):
        ramp = np.clip((time - at) / 5e-9, 0, 1)
        return vddd * (ramp if rising else 1 - ramp)

    wave = {
        "time": time,
        "v(clk)": np.where(np.mod(time, 20e-6) < 10e-6, vddd, 0.0),
        "v(pd)": step(release, False),
        "v(init)": step(start, False),
        "v(done)": step(finish, True) if done else np.zeros_like(time),
        "v(bit)": np.zeros_like(time),
        "v(bitv)": np.zeros_like(time),
        "v(rerr)": np.zeros_like(time),
        "v(xana.ve1)": 0.6 + 1e-4 * np.sin(time * 1e5),
    }
    wave["v(xana.ve5)"] = wave["v(xana.ve1)"] + 0.04
    for index in range(5):
        wave[f"v(c{index})"] = np.full_like(time, vddd * ((code >> index) & 1))
    for cycle, bit in enumerate(bits):
        edge = start + 300e-6 + (cycle + 1) * 20e-6
        held = (time >= edge) & (time < edge + 20e-6)
        wave["v(bitv)"][held] = vddd
        wave["v(bit)"][held] = vddd * bit
    return wave


def test_read_conversion_decodes_code_and_bits():
    bits = [1, 0, 1, 1, 0, 1]
    conv = read_conversion(recorded_conversion(bits, 15), 1.8, len(bits))
    assert conv.coarse == 15
    assert conv.bits == bits
    assert conv.x_code == pytest.approx(decode_x(15, bits, len(bits)))
    assert conv.release == pytest.approx(40.1e-6, abs=50e-9)
    assert conv.start == pytest.approx(120e-6, abs=50e-9)
    assert conv.x_true == pytest.approx(15.0, rel=1e-3)
    assert len(conv.phi1_ends) == len(conv.phi2_ends) == len(bits)
    assert conv.range_err == 0


def test_read_conversion_needs_every_bit_and_the_end():
    bits = [1, 0, 1, 1]
    with pytest.raises(ValueError):
        read_conversion(recorded_conversion(bits, 15), 1.8, 5)
    with pytest.raises(WaveformError):
        read_conversion(recorded_conversion(bits, 15, done=False), 1.8, 4)


def comparator_record(decided=(), stray=(), pulses=(), rearms=(), vdda=1.8):
    """Comparator nodes on a 1 ns grid, the strobe rising at 10, 30, 50 and 70 us.

    bs toggles at every decided and stray time. A decided change follows a 15 ns pulse on
    its StrongARM output (ip for a rise, in for a fall) that starts 5 ns before it. pulses
    adds (output, start) pulses. armed is discharged 20 ns after each strobe rise and
    precharged 10 ns after the strobe falls, and rises for 20 ns at each of rearms.
    """
    time = np.arange(0, 80e-6, 1e-9)
    strobe = np.mod(time, 20e-6) >= 10e-6
    changes = np.sort(np.concatenate([decided, stray]))
    record = {
        "time": time,
        "v(xana.strobe)": vdda * strobe,
        "v(bs)": vdda * (np.searchsorted(changes, time, side="right") % 2),
        "v(xana.xcomp.ip)": np.zeros_like(time),
        "v(xana.xcomp.in)": np.zeros_like(time),
        "v(xana.xcomp.armed)": np.full_like(time, vdda),
    }

    # StrongARM pulses
    backing = [("ip" if np.searchsorted(changes, at) % 2 == 0 else "in", at - 5e-9) for at in decided]
    for output, at in backing + list(pulses):
        record[f"v(xana.xcomp.{output})"][(time >= at) & (time < at + 15e-9)] = vdda

    # armed
    for rise in (10e-6, 30e-6, 50e-6, 70e-6):
        record["v(xana.xcomp.armed)"][(time >= rise + 20e-9) & (time < rise + 10.01e-6)] = 0.0
    for at in rearms:
        record["v(xana.xcomp.armed)"][(time >= at) & (time < at + 20e-9)] = vdda
    return record


def test_decisions_inside_their_windows_are_not_stray():
    # rise 12 ns after a strobe, a late fall 80 ns after the next, none at the third
    assert stray_changes(comparator_record([10.012e-6, 30.080e-6, 70.015e-6]), 1.8) == 0


def test_stray_changes_in_either_direction():
    decided = [10.012e-6, 30.012e-6]
    # bs high from 10 us: it falls 350 ns after the strobe, then decides high again at 50 us
    assert stray_changes(comparator_record(decided[:1] + [50.012e-6], [30.350e-6]), 1.8) == 1
    # bs low from 30 us: it rises 400 ns after the strobe
    assert stray_changes(comparator_record(decided, [50.400e-6]), 1.8) == 1
    # one of each, the rise while the strobe is low
    assert stray_changes(comparator_record(decided, [55e-6, 55.5e-6]), 1.8) == 2


def test_second_change_in_a_window_and_a_late_decision_are_stray():
    assert stray_changes(comparator_record([10.012e-6], [10.050e-6, 10.060e-6]), 1.8) == 2
    assert stray_changes(comparator_record([10.120e-6]), 1.8) == 0
    assert stray_changes(comparator_record([10.200e-6]), 1.8) == 1


def test_change_without_its_output_is_stray():
    # bs flips 100 ns after the strobe with ip and in low
    assert stray_changes(comparator_record(stray=[10.100e-6]), 1.8) == 1
    # a rise after a pulse on in, and one before its ip pulse
    assert stray_changes(comparator_record(stray=[10.012e-6], pulses=[("in", 10.005e-6)]), 1.8) == 1
    assert stray_changes(comparator_record(stray=[10.012e-6], pulses=[("ip", 10.020e-6)]), 1.8) == 1


def test_fall_after_a_pulse_on_in_is_a_decision():
    record = comparator_record([10.012e-6, 30.050e-6])
    assert crossings(record["time"], record["v(xana.xcomp.in)"], 0.9) == pytest.approx([30.045e-6], abs=1e-9)
    assert stray_changes(record, 1.8) == 0


def test_window_with_both_outputs_high_is_stray():
    # a decision followed by the other output in the same window
    assert stray_changes(comparator_record([10.012e-6], pulses=[("in", 10.040e-6)]), 1.8) == 1
    # both outputs high and bs unmoved
    assert stray_changes(comparator_record(pulses=[("ip", 30.010e-6), ("in", 30.030e-6)]), 1.8) == 1


def test_stray_changes_need_every_node_and_a_strobe():
    for name in ("v(bs)", "v(xana.xcomp.ip)", "v(xana.xcomp.in)"):
        record = comparator_record([10.012e-6])
        del record[name]
        with pytest.raises(WaveformError):
            stray_changes(record, 1.8)
    record = comparator_record([10.012e-6])
    record["v(xana.strobe)"] = np.zeros_like(record["time"])
    with pytest.raises(WaveformError):
        stray_changes(record, 1.8)


def test_rearm_counts_rises_while_the_strobe_is_high():
    assert rearm_count(comparator_record([10.012e-6]), 1.8) == 0
    assert rearm_count(comparator_record([10.012e-6], rearms=[10.060e-6]), 1.8) == 1
    # after the strobe has fallen, ahead of the precharge
    assert rearm_count(comparator_record([10.012e-6], rearms=[20.005e-6]), 1.8) == 0


def test_rearm_needs_armed_and_a_strobe():
    record = comparator_record([10.012e-6])
    del record["v(xana.xcomp.armed)"]
    with pytest.raises(WaveformError):
        rearm_count(record, 1.8)
    record = comparator_record([10.012e-6])
    record["v(xana.strobe)"] = np.zeros_like(record["time"])
    with pytest.raises(WaveformError):
        rearm_count(record, 1.8)

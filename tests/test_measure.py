import numpy as np
import pytest

from righolt.measure import (
    Sample,
    cm_edge_mv,
    cm_error_mv,
    cm_offset_mv,
    edges,
    extremes,
    func_error,
    harmonic_bin,
    harmonic_dbc,
    held_samples,
    hold_recovery_ns,
    level_bad,
    level_errors_mv,
    nth_rise,
    offset_mv,
    ready_bad,
    segment_bad,
    settle_ns,
    sfdr_dbc,
    spur_bin,
    wake_ns,
)

NS = 1e-9
VDD = 1.8


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def irregular_grid(end, count=4000, points=()):
    rng = np.random.default_rng(1)
    return np.unique(np.concatenate([[0.0, end], points, rng.uniform(0, end, count)]))


def tone(amplitude, bin, n=64, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(n) / n + phase)


# edges

def test_edges_interpolate_on_irregular_steps():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    x = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert edges(t, x, 0.5, "rise") == pytest.approx([0.25, 3.25])
    assert edges(t, x, 0.5, "fall") == pytest.approx([2.5, 6.25])


def test_edges_reject_unknown_direction():
    with pytest.raises(ValueError):
        edges(np.arange(3.0), np.arange(3.0), 1.0, "up")


# held samples

def held_bench():
    # hold starts high, so its first fall has no rise before it. Ready
    # changes within 2 ns after the second and third falls.
    t = np.unique(np.concatenate([irregular_grid(100 * NS), np.arange(0, 100.5, 0.5) * NS]))
    hold = pwl(t, [(0, VDD), (4.9 * NS, VDD), (5.1 * NS, 0), (9.9 * NS, 0), (10.1 * NS, VDD),
                   (19.9 * NS, VDD), (20.1 * NS, 0), (39.9 * NS, 0), (40.1 * NS, VDD), (49.9 * NS, VDD),
                   (50.1 * NS, 0), (69.9 * NS, 0), (70.1 * NS, VDD), (79.9 * NS, VDD), (80.1 * NS, 0),
                   (94.9 * NS, 0), (95.1 * NS, VDD), (98.9 * NS, VDD), (99.1 * NS, 0), (100 * NS, 0)])
    ready = pwl(t, [(0, 0), (21 * NS, 0), (21.2 * NS, VDD), (51 * NS, VDD), (51.2 * NS, 0), (100 * NS, 0)])
    cap = 1e7 * t
    ind = 0.5 - 2e7 * t
    return t, cap, hold, ready, ind


def test_held_value_is_cap_1ns_before_hold_falls():
    t, cap, hold, ready, ind = held_bench()
    samples = held_samples(t, cap, hold, ready, VDD, ind)
    assert [s.time / NS for s in samples] == pytest.approx([5, 20, 50, 80, 99])
    assert [s.value for s in samples] == pytest.approx([0.04, 0.19, 0.49, 0.79, 0.98])
    assert [s.ready for s in samples] == [False, False, True, False, False]


def race_bench(ready_rise):
    # three hold phases, falling at 20, 50 and 80 ns; READY rises once
    t = np.unique(np.concatenate([np.arange(0, 100.5, 0.5) * NS, [ready_rise - 1e-12, ready_rise + 1e-12]]))
    hold = pwl(t, [(0, 0), (10 * NS, 0), (10.1 * NS, VDD), (20 * NS, VDD), (20.1 * NS, 0),
                   (40 * NS, 0), (40.1 * NS, VDD), (50 * NS, VDD), (50.1 * NS, 0), (70 * NS, 0),
                   (70.1 * NS, VDD), (80 * NS, VDD), (80.1 * NS, 0), (100 * NS, 0)])
    ready = np.where(t > ready_rise, VDD, 0.0)
    return held_samples(t, 1e7 * t, hold, ready, VDD)


@pytest.mark.parametrize("ready_rise", [50.05 * NS - 6e-12, 50.05 * NS + 6e-12, 45 * NS])
def test_ready_marks_only_samples_with_ready_through_their_hold(ready_rise):
    # READY rising a few ps before or after HOLD's fall, or in the middle of
    # the hold phase, marks the next sample first
    assert [s.ready for s in race_bench(ready_rise)] == [False, False, True]


def test_fall_too_early_to_read_has_no_sample():
    t, cap, hold, ready, ind = held_bench()
    late = t >= 4.5 * NS
    samples = held_samples(t[late], cap[late], hold[late], ready[late], VDD, ind[late])
    assert [s.time / NS for s in samples] == pytest.approx([20, 50, 80, 99])


def test_sample_level_is_input_at_the_rise_before():
    t, cap, hold, ready, ind = held_bench()
    samples = held_samples(t, cap, hold, ready, VDD, ind)
    assert np.isnan(samples[0].level)
    assert [s.level for s in samples[1:]] == pytest.approx([0.3, -0.3, -0.9, -1.4])


def test_samples_without_input_have_no_level():
    t, cap, hold, ready, _ = held_bench()
    assert all(np.isnan(s.level) for s in held_samples(t, cap, hold, ready, VDD))


# sfdr

def test_sfdr_third_harmonic_at_70_dbc():
    x = tone(0.8, 7) + tone(0.8 * 10 ** (-70 / 20), 21, phase=1.1)
    assert sfdr_dbc(x) == pytest.approx(70.0, abs=0.1)
    assert sfdr_dbc(x + 0.3) == pytest.approx(70.0, abs=0.1)
    assert sfdr_dbc(x, bin=7) == pytest.approx(70.0, abs=0.1)


def test_sfdr_takes_the_largest_spur_in_either_order():
    for low, high in [(14, 21), (21, 14)]:
        x = tone(0.8, 7) + tone(0.8 * 10 ** (-70 / 20), low) + tone(0.8 * 10 ** (-75 / 20), high)
        assert sfdr_dbc(x) == pytest.approx(70.0, abs=0.1)


def test_sfdr_nyquist_spur_counts_once():
    n = np.arange(64)
    x = tone(0.8, 7) + 0.8 / np.sqrt(2) * 10 ** (-70 / 20) * (-1.0) ** n
    assert sfdr_dbc(x) == pytest.approx(70.0, abs=0.1)


def test_sfdr_given_bin_is_the_fundamental():
    x = tone(0.8, 7) + tone(0.8 * 10 ** (-70 / 20), 21)
    assert sfdr_dbc(x, bin=21) == pytest.approx(-70.0, abs=0.1)


def test_sfdr_rejects_short_or_non_finite_records():
    with pytest.raises(ValueError):
        sfdr_dbc(tone(0.8, 1, n=7))
    x = tone(0.8, 7)
    x[10] = np.nan
    with pytest.raises(ValueError):
        sfdr_dbc(x)
    with pytest.raises(ValueError):
        sfdr_dbc(tone(0.8, 7), bin=33)


# harmonics and spurs

def test_harmonic_bins_fold_into_the_first_nyquist_zone():
    assert [harmonic_bin(order, 7, 64) for order in (2, 3, 5)] == [14, 21, 29]
    assert [harmonic_bin(order, 25, 64) for order in (2, 3)] == [14, 11]
    assert harmonic_bin(2, 16, 64) == 32
    assert harmonic_bin(4, 16, 64) == 0


def test_harmonics_in_dbc_in_either_order():
    for second, third in [(-65.0, -72.0), (-72.0, -65.0)]:
        x = tone(0.8, 7) + tone(0.8 * 10 ** (second / 20), 14, phase=0.7) + tone(0.8 * 10 ** (third / 20), 21)
        assert harmonic_dbc(x, 2) == pytest.approx(second, abs=0.05)
        assert harmonic_dbc(x, 3, bin=7) == pytest.approx(third, abs=0.05)


def test_folded_harmonics_of_a_high_tone():
    x = tone(0.8, 25) + tone(0.8 * 10 ** (-61 / 20), 14) + tone(0.8 * 10 ** (-68 / 20), 11, phase=1.4)
    assert harmonic_dbc(x, 2, bin=25) == pytest.approx(-61.0, abs=0.05)
    assert harmonic_dbc(x, 3, bin=25) == pytest.approx(-68.0, abs=0.05)


def test_harmonic_on_dc_or_on_the_fundamental_fails():
    x = tone(0.8, 16) + tone(0.01, 5)
    with pytest.raises(ValueError):
        harmonic_dbc(x, 4, bin=16)
    with pytest.raises(ValueError):
        harmonic_dbc(x, 3, bin=16)


def test_spur_bin_is_the_largest_spur_in_either_order():
    for low, high in [(-70.0, -75.0), (-75.0, -70.0)]:
        x = 0.4 + tone(0.8, 7) + tone(0.8 * 10 ** (low / 20), 14) + tone(0.8 * 10 ** (high / 20), 29)
        assert spur_bin(x, bin=7) == (14 if low > high else 29)
        assert spur_bin(x) == (14 if low > high else 29)


def test_spur_bin_at_nyquist():
    x = tone(0.8, 7) + 1e-3 * (-1.0) ** np.arange(64) + tone(1e-4, 21)
    assert spur_bin(x) == 32


def test_spur_bin_needs_a_spur():
    with pytest.raises(ValueError):
        spur_bin([1, 0, -1, 0, 1, 0, -1, 0], bin=2)


# settling

def test_settle_of_an_exponential_from_either_side():
    t = irregular_grid(100 * NS, 6000)
    tau = 4 * NS
    for sign in (1, -1):
        outd = 0.2 + sign * 1.0 * np.exp(-np.clip(t - 10 * NS, 0, None) / tau)
        value, settled = settle_ns(t, outd, 10 * NS, 60 * NS, 0.2)
        assert value == pytest.approx(4 * np.log(1000), abs=0.05)
        assert settled


def test_settle_takes_the_last_excursion():
    t = irregular_grid(100 * NS)
    for first, second in [(0.02, 0.003), (0.003, 0.02)]:
        outd = pwl(t, [(0, 0.5), (10 * NS, 0.21), (15 * NS, 0.2), (25 * NS, 0.2 + first), (30 * NS, 0.2),
                       (40 * NS, 0.2), (45 * NS, 0.2 - second), (50 * NS, 0.2), (70 * NS, 0.2),
                       (75 * NS, 0.3), (80 * NS, 0.2)])
        value, settled = settle_ns(t, outd, 10 * NS, 60 * NS, 0.2)
        assert value == pytest.approx(45 + 5 * (1 - 0.001 / second) - 10, abs=1e-6)
        assert settled


def test_settle_outside_at_the_end_of_tracking():
    t = irregular_grid(100 * NS)
    outd = pwl(t, [(0, 0.5), (10 * NS, 0.5), (90 * NS, 0.2)])
    assert settle_ns(t, outd, 10 * NS, 60 * NS, 0.2) == (pytest.approx(50.0), False)


def test_settle_never_outside():
    t = irregular_grid(100 * NS)
    outd = pwl(t, [(0, 0.5), (5 * NS, 0.2), (70 * NS, 0.2), (75 * NS, 0.5)])
    assert settle_ns(t, outd, 10 * NS, 60 * NS, 0.2) == (0.0, True)


# hold recovery

def test_hold_recovery_from_either_side():
    t = irregular_grid(100 * NS, 6000)
    tau = 3 * NS
    rise, fall = 20 * NS, 70 * NS
    for sign in (1, -1):
        outd = 0.5 - sign * 0.3 * np.exp(-np.clip(t - rise, 0, None) / tau)
        residual = 0.3 * np.exp(-(fall - 1 * NS - rise) / tau)
        expected = 3 * np.log(0.3 / (0.001 + residual))
        assert hold_recovery_ns(t, outd, rise, fall) == pytest.approx(expected, abs=0.02)


def test_hold_recovery_refers_to_the_sample_not_the_end_of_hold():
    # the output moves 5 mV after the sample instant, which must not count
    t = irregular_grid(100 * NS, 6000, points=[69 * NS, 69.5 * NS])
    outd = pwl(t, [(0, 0.2), (20 * NS, 0.2), (25 * NS, 0.1), (30 * NS, 0.2), (69 * NS, 0.2),
                   (69.5 * NS, 0.205), (100 * NS, 0.205)])
    assert hold_recovery_ns(t, outd, 20 * NS, 70 * NS) == pytest.approx(10 - 5 * 0.001 / 0.1, abs=1e-6)


def test_hold_recovery_needs_the_rise_before_the_sample():
    t = irregular_grid(100 * NS)
    with pytest.raises(ValueError):
        hold_recovery_ns(t, np.zeros_like(t), 69.5 * NS, 70 * NS)


def test_cm_offset_is_unsigned_and_in_mv():
    t = irregular_grid(100 * NS, points=[40 * NS, 60 * NS])
    outcm = pwl(t, [(0, 0.9), (40 * NS, 0.95), (60 * NS, 0.87), (100 * NS, 0.87)])
    assert cm_offset_mv(t, outcm, 40 * NS) == pytest.approx(50.0)
    assert cm_offset_mv(t, outcm, 60 * NS) == pytest.approx(30.0)
    assert cm_offset_mv(t, outcm, 60 * NS, vcm=0.85) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        cm_offset_mv(t, outcm, 120 * NS)


# wake

def samples(values, ready, start=150 * NS, period=100 * NS):
    return [Sample(start + k * period, v, r, np.nan) for k, (v, r) in enumerate(zip(values, ready))]


def test_wake_at_first_ready_sample_after_the_last_bad_one():
    record = samples([0.3, 0.42, 0.4985, 0.5004, 0.5, 0.4995], [0, 0, 1, 1, 1, 1])
    assert wake_ns(record, 100 * NS) == pytest.approx(350.0)
    assert ready_bad(record) == 1


def test_wake_ignores_an_early_pass_in_either_order():
    for first, second in [(0.6, 0.495), (0.495, 0.6)]:
        record = samples([0.5, first, 0.5, second, 0.5, 0.5], [1] * 6)
        assert wake_ns(record, 100 * NS) == pytest.approx(450.0)
        assert ready_bad(record) == 2


def test_wake_not_before_ready():
    record = samples([0.5, 0.5, 0.5, 0.5], [0, 0, 1, 1])
    assert wake_ns(record, 100 * NS) == pytest.approx(250.0)
    assert ready_bad(record) == 0


def test_wake_counts_a_bad_sample_without_ready():
    record = samples([0.5, 0.7, 0.5, 0.5], [1, 0, 1, 1])
    assert wake_ns(record, 100 * NS) == pytest.approx(250.0)
    assert ready_bad(record) == 0


def test_wake_ignores_samples_before_release():
    record = samples([0.1, 0.5, 0.5, 0.5, 0.5], [1] * 5, start=-150 * NS)
    assert wake_ns(record, 100 * NS) == pytest.approx(50.0)
    assert ready_bad(record) == 1


def test_wake_fails_without_a_good_ready_sample():
    with pytest.raises(ValueError):
        wake_ns(samples([0.5, 0.5], [0, 0]), 100 * NS)
    with pytest.raises(ValueError):
        wake_ns(samples([0.5, 0.5, 0.9], [1, 1, 0]), 100 * NS)


def test_cm_error_takes_the_largest_ready_deviation():
    t = irregular_grid(800 * NS, points=np.arange(150, 500, 100) * NS)
    for first, second in [(0.004, -0.007), (-0.007, 0.004)]:
        outcm = pwl(t, [(0, 0.9), (150 * NS, 0.95), (250 * NS, 0.9 + first), (350 * NS, 0.9 + second),
                        (450 * NS, 0.9), (800 * NS, 0.9)])
        record = samples([0.5] * 4, [0, 1, 1, 1])
        assert cm_error_mv(t, outcm, record) == pytest.approx(7.0)
        assert cm_error_mv(t, outcm, record, vcm=0.91) == pytest.approx(17.0)


def test_nth_rise_counts_from_the_start():
    t = irregular_grid(1000 * NS, points=np.arange(0, 1000, 50) * NS)
    clkq = pwl(t, [(0, 0)] + [(k * 100 * NS + d * NS, v) for k in range(10) for d, v in
                              ((0, 0), (0.5, VDD), (50, VDD), (50.5, 0))])
    assert nth_rise(t, clkq, VDD / 2, 120 * NS, 4) == pytest.approx(500.25 * NS)
    with pytest.raises(ValueError):
        nth_rise(t, clkq, VDD / 2, 650 * NS, 4)


def test_cm_at_an_edge_takes_the_sample_that_ends_there():
    t = irregular_grid(800 * NS, points=np.arange(150, 500, 100) * NS)
    outcm = pwl(t, [(0, 0.9), (150 * NS, 0.95), (250 * NS, 0.87), (350 * NS, 0.905), (450 * NS, 0.9),
                    (800 * NS, 0.9)])
    record = samples([0.5] * 4, [0, 0, 1, 1])
    assert cm_edge_mv(t, outcm, record, 249.7 * NS, 100 * NS) == pytest.approx(30.0)
    assert cm_edge_mv(t, outcm, record, 149.7 * NS, 100 * NS, vcm=0.93) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        cm_edge_mv(t, outcm, record, 190 * NS, 100 * NS)


# function and offset

def test_func_error_takes_the_worst_ready_sample():
    for first, second in [(0.003, -0.006), (-0.006, 0.003)]:
        record = [
            Sample(1e-7, 0.2 + first, True, 0.2),
            Sample(2e-7, -0.6 + second, True, -0.6),
            Sample(3e-7, 0.62, False, 0.6),
            Sample(4e-7, 0.25, True, np.nan),
        ]
        assert func_error(record) == (pytest.approx(6.0), 2)


def test_func_error_needs_a_ready_sample_with_a_level():
    with pytest.raises(ValueError):
        func_error([Sample(1e-7, 0.2, False, 0.2), Sample(2e-7, 0.2, True, np.nan)])


def test_offset_is_signed_and_skips_the_first_ready_sample():
    record = samples([0.3, -0.05, -0.0012, -0.0014, -0.0013], [0, 1, 1, 1, 1])
    assert offset_mv(record) == pytest.approx(-1.3)


def test_offset_needs_two_ready_samples():
    with pytest.raises(ValueError):
        offset_mv(samples([0.3, -0.05], [0, 1]))


# range change and full scale

def levelled(values, levels, ready, start=150 * NS, period=100 * NS):
    return [Sample(start + k * period, v, bool(r), l) for k, (v, l, r) in enumerate(zip(values, levels, ready))]


def test_level_bad_counts_ready_samples_off_their_level():
    record = levelled([0.5, 0.5012, 0.4995, 0.4985, 0.3, 0.5], [0.5, 0.5, 0.5, 0.5, 0.5, np.nan], [1, 1, 1, 1, 0, 1])
    assert level_bad(record) == 2
    assert level_bad(record, tolerance=2e-3) == 0
    with pytest.raises(ValueError):
        level_bad(levelled([0.5, 0.5], [0.5, np.nan], [0, 1]))


def test_segment_bad_judges_each_range_against_its_own_end():
    values = [0.495, 0.4962, 0.495, 0.2, 0.498, 0.4981, 0.4998, 0.4, 0.4952, 0.4949]
    ready = [1, 1, 1, 0, 1, 1, 1, 0, 1, 1]
    record = levelled(values, [0.5] * 10, ready)
    # segments start at 400 ns and 800 ns
    assert segment_bad(record, [100 * NS, 400 * NS, 800 * NS]) == 3
    assert segment_bad(record, [100 * NS]) == 4


def test_segment_without_a_ready_sample_fails():
    record = levelled([0.5] * 6, [0.5] * 6, [1, 1, 0, 0, 1, 1])
    with pytest.raises(ValueError):
        segment_bad(record, [100 * NS, 320 * NS, 400 * NS])


def test_level_errors_take_the_worst_in_either_order():
    for first, second in [(0.004, -0.009), (-0.009, 0.004)]:
        record = levelled([0.8 + first, 0.8, -0.8 + second, -0.8, -0.5], [0.8, 0.8, -0.8, -0.8, -0.8],
                          [1, 1, 1, 1, 0])
        assert level_errors_mv(record, [0.8, -0.8]) == (pytest.approx(9.0), 4)


def test_level_errors_need_every_level_and_no_other():
    record = levelled([0.8, 0.8, -0.8], [0.8, 0.8, -0.8], [1, 1, 0])
    with pytest.raises(ValueError):
        level_errors_mv(record, [0.8, -0.8])
    record = levelled([0.8, 0.3, -0.8], [0.8, 0.3, -0.8], [1, 1, 1])
    with pytest.raises(ValueError):
        level_errors_mv(record, [0.8, -0.8])


def test_extremes_after_start_in_either_order():
    t = np.linspace(0, 100 * NS, 1001)
    early = pwl(t, [(0, 0.0), (10 * NS, 1.8), (20 * NS, 0.9), (100 * NS, 0.9)])
    dips = pwl(t, [(0, 0.9), (50 * NS, 0.9), (60 * NS, 0.12), (70 * NS, 0.9), (100 * NS, 0.9)])
    peaks = pwl(t, [(0, 0.9), (40 * NS, 0.9), (45 * NS, 1.71), (50 * NS, 0.9), (100 * NS, 0.9)])
    assert extremes(t, [early + dips - 0.9, peaks], 30 * NS) == (pytest.approx(0.12), pytest.approx(1.71))
    assert extremes(t, [peaks, early + dips - 0.9], 30 * NS) == (pytest.approx(0.12), pytest.approx(1.71))
    assert extremes(t, [early], 0) == (pytest.approx(0.0), pytest.approx(1.8))
    with pytest.raises(ValueError):
        extremes(t, [early], 200 * NS)

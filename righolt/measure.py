from typing import NamedTuple

import numpy as np

# read the next stage's capacitor 1 ns before its switch starts to open, so
# that the sample carries what the IP delivered and not that switch's own
# charge injection
HOLD_OFFSET = -1e-9
TOLERANCE = 1e-3


class Sample(NamedTuple):
    time: float
    value: float
    ready: bool
    level: float


def edges(t, x, level, direction):
    high = np.asarray(x) >= level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"unknown edge direction {direction!r}")
    fraction = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def held_samples(t, cap, hold, ready, vdd, ind=None):
    half = vdd / 2
    rises = edges(t, hold, half, "rise")
    samples = []
    for fall in edges(t, hold, half, "fall"):
        if fall + HOLD_OFFSET < t[0]:
            continue
        before = rises[rises < fall]
        level = np.nan
        if ind is not None and len(before):
            level = float(np.interp(before[-1], t, ind))
        value = float(np.interp(fall + HOLD_OFFSET, t, cap))
        start = before[-1] if len(before) else None
        samples.append(Sample(float(fall), value, ready_throughout(t, ready, start, fall, half), level))
    return samples


def ready_throughout(t, ready, start, fall, half):
    # a sample is marked ready only if READY stays high through its whole
    # hold phase, as a converter reading READY during hold would see it.
    # READY moves on the clock edge that ends a hold phase, picoseconds from
    # HOLD's fall, so a reading at the fall alone would depend on that race
    if start is None:
        return bool(np.interp(fall, t, ready) > half)
    return bool(span(t, ready, start, fall)[1].min() > half)


def span(t, x, t0, t1):
    # x from t0 to t1: both ends interpolated and every point between
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    return times, np.interp(times, t, x)


def ready_values(samples):
    return np.array([s.value for s in samples if s.ready])


def power_spectrum(samples):
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 8:
        raise ValueError(f"record of {n} points is too short for a spectrum")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a non-finite value")

    # one-sided power, so every bin but DC and Nyquist counts twice
    power = np.abs(np.fft.rfft(x)) ** 2 / n**2
    power[1 : (n + 1) // 2] *= 2
    return power


def fundamental_bin(power, bin=None):
    if bin is None:
        bin = 1 + int(np.argmax(power[1:]))
    if not 1 <= bin < len(power):
        raise ValueError(f"bin {bin} is outside 1..{len(power) - 1}")
    if power[bin] == 0:
        raise ValueError("spectrum has no fundamental")
    return bin


def sfdr_dbc(samples, bin=None):
    power = power_spectrum(samples)
    bin = fundamental_bin(power, bin)
    spurs = np.delete(power[1:], bin - 1)
    if spurs.max() == 0:
        raise ValueError("spectrum has no spur to compare")
    return 10 * np.log10(power[bin] / spurs.max())


def spur_bin(samples, bin=None):
    power = power_spectrum(samples)
    bin = fundamental_bin(power, bin)
    spurs = power.copy()
    spurs[[0, bin]] = 0
    if spurs.max() == 0:
        raise ValueError("spectrum has no spur")
    return int(np.argmax(spurs))


def harmonic_bin(order, bin, n):
    folded = order * bin % n
    return min(folded, n - folded)


def harmonic_dbc(samples, order, bin=None):
    power = power_spectrum(samples)
    bin = fundamental_bin(power, bin)
    harmonic = harmonic_bin(order, bin, len(samples))
    if harmonic in (0, bin):
        raise ValueError(f"harmonic {order} of bin {bin} folds onto bin {harmonic}")
    if power[harmonic] == 0:
        raise ValueError(f"no power at harmonic {order} (bin {harmonic})")
    return 10 * np.log10(power[harmonic] / power[bin])


def settle_ns(t, outd, t0, t1, held, tolerance=TOLERANCE):
    times, out = span(t, outd, t0, t1)
    error = out - held
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        return 0.0, True
    k = outside[-1]
    if k == len(times) - 1:
        return (t1 - t0) * 1e9, False

    # band edge on the side the output left from
    edge = np.sign(error[k]) * tolerance
    crossing = times[k] + (error[k] - edge) / (error[k] - error[k + 1]) * (times[k + 1] - times[k])
    return (crossing - t0) * 1e9, True


def hold_recovery_ns(t, outd, rise, fall, tolerance=TOLERANCE):
    sample = fall + HOLD_OFFSET
    if not rise < sample:
        raise ValueError(f"hold from {rise} s ends before its sample at {sample} s")
    held = float(np.interp(sample, t, outd))
    return settle_ns(t, outd, rise, sample, held, tolerance)[0]


def cm_offset_mv(t, outcm, time, vcm=0.9):
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"{time} s lies outside the record")
    return abs(float(np.interp(time, t, outcm)) - vcm) * 1e3


def final_value(samples):
    values = ready_values(samples)
    if len(values) == 0:
        raise ValueError("no ready sample")
    return values[-1]


def wake_ns(samples, release, tolerance=TOLERANCE):
    final = final_value(samples)
    after = [s for s in samples if s.time > release]
    outside = [i for i, s in enumerate(after) if abs(s.value - final) > tolerance]
    start = outside[-1] + 1 if outside else 0
    good = [s for s in after[start:] if s.ready]
    if not good:
        raise ValueError("no ready sample stays within tolerance of the final value")
    return (good[0].time - release) * 1e9


def last_span_mv(samples, count):
    """How far the last count ready samples spread, in mV, or None if there are fewer."""
    values = ready_values(samples)
    if len(values) < count:
        return None
    last = values[-count:]
    return float(last.max() - last.min()) * 1e3


def ready_bad(samples, tolerance=TOLERANCE):
    final = final_value(samples)
    return int(np.sum(np.abs(ready_values(samples) - final) > tolerance))


def cm_error_mv(t, outcm, samples, vcm=0.9):
    times = [s.time for s in samples if s.ready]
    if not times:
        raise ValueError("no ready sample")
    return float(np.max(np.abs(np.interp(times, t, outcm) - vcm))) * 1e3


def nth_rise(t, x, level, start, count):
    rises = edges(t, x, level, "rise")
    rises = rises[rises > start]
    if len(rises) < count:
        raise ValueError(f"{len(rises)} rising edges after {start} s, {count} needed")
    return float(rises[count - 1])


def cm_edge_mv(t, outcm, samples, edge, period, vcm=0.9):
    # the held sample whose hold phase ends at this clock edge
    later = [s for s in samples if edge <= s.time < edge + period / 2]
    if not later:
        raise ValueError(f"no held sample within half a clock after {edge} s")
    return abs(float(np.interp(later[0].time, t, outcm)) - vcm) * 1e3


def func_error(samples):
    errors = [abs(s.value - s.level) for s in samples if s.ready and np.isfinite(s.level)]
    if not errors:
        raise ValueError("no ready sample with an input level")
    return max(errors) * 1e3, len(errors)


def offset_mv(samples):
    values = ready_values(samples)
    if len(values) < 2:
        raise ValueError(f"{len(values)} ready samples, at least 2 needed")
    return float(np.mean(values[1:])) * 1e3


def level_bad(samples, tolerance=TOLERANCE):
    errors = [abs(s.value - s.level) for s in samples if s.ready and np.isfinite(s.level)]
    if not errors:
        raise ValueError("no ready sample with an input level")
    return int(np.sum(np.array(errors) > tolerance))


def segments(samples, boundaries):
    # samples between consecutive boundaries, and after the last one
    edges = np.concatenate([np.sort(boundaries), [np.inf]])
    groups = [[] for _ in range(len(edges) - 1)]
    for s in samples:
        index = np.searchsorted(edges, s.time, side="right") - 1
        if 0 <= index < len(groups):
            groups[index].append(s)
    return groups


def segment_bad(samples, boundaries, tolerance=TOLERANCE):
    # every segment is judged against its own last ready sample
    bad = 0
    for index, group in enumerate(segments(samples, boundaries)):
        if not any(s.ready for s in group):
            raise ValueError(f"no ready sample in segment {index}")
        bad += ready_bad(group, tolerance)
    return bad


def level_errors_mv(samples, levels, match=TOLERANCE):
    levels = np.asarray(levels, dtype=float)
    found = np.zeros(len(levels), dtype=bool)
    errors = []
    for s in samples:
        if not s.ready:
            continue
        near = np.flatnonzero(np.abs(levels - s.level) <= match)
        if len(near) == 0:
            raise ValueError(f"ready sample at {s.time} s has input level {s.level}, none of {levels.tolist()}")
        found[near] = True
        errors.append(abs(s.value - s.level))
    missing = levels[~found]
    if len(missing):
        raise ValueError(f"no ready sample at level {', '.join(str(level) for level in missing)}")
    return max(errors) * 1e3, len(errors)


def extremes(t, signals, start):
    after = np.asarray(t) >= start
    if not np.any(after):
        raise ValueError(f"no point after {start} s")
    values = np.concatenate([np.asarray(signal)[after] for signal in signals])
    return float(values.min()), float(values.max())

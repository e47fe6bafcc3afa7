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
        samples.append(Sample(float(fall), value, bool(np.interp(fall, t, ready) > half), level))
    return samples


def ready_values(samples):
    return np.array([s.value for s in samples if s.ready])


def sfdr_dbc(samples, bin=None):
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 8:
        raise ValueError(f"record of {n} points is too short for a spectrum")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a non-finite value")

    # one-sided power, so every bin but DC and Nyquist counts twice
    power = np.abs(np.fft.rfft(x)) ** 2 / n**2
    power[1 : (n + 1) // 2] *= 2

    if bin is None:
        bin = 1 + int(np.argmax(power[1:]))
    if not 1 <= bin < len(power):
        raise ValueError(f"bin {bin} is outside 1..{len(power) - 1}")
    spurs = np.delete(power[1:], bin - 1)
    if power[bin] == 0 or spurs.max() == 0:
        raise ValueError("spectrum has no fundamental or no spur to compare")
    return 10 * np.log10(power[bin] / spurs.max())


def settle_ns(t, outd, t0, t1, held, tolerance=TOLERANCE):
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    error = np.interp(times, t, outd) - held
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


def ready_bad(samples, tolerance=TOLERANCE):
    final = final_value(samples)
    return int(np.sum(np.abs(ready_values(samples) - final) > tolerance))


def cm_error_mv(t, outcm, samples, vcm=0.9):
    times = [s.time for s in samples if s.ready]
    if not times:
        raise ValueError("no ready sample")
    return float(np.max(np.abs(np.interp(times, t, outcm) - vcm))) * 1e3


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

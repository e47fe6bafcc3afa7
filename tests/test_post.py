import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NS = 1e-9
PERIOD = 100 * NS
EDGE = 0.5 * NS
VDD = 1.8


def post(*args, directory, vdd="1.8"):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    env["SIGNOFF_DIR"] = str(directory)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "righolt.post", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def write_run(path, columns):
    header = " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.8e", header=header, comments="")


def clocked(values, levels=None, ready_from=0, cm=None, dense=False):
    # one sample a period: ind changes at the start, phi tracks from 10 to 50 ns,
    # hold is high from 60 to 90 ns while cap moves to the new value, the
    # value is read at 89 ns, and clkq rises just before hold falls
    count = len(values)
    levels = np.zeros(count) if levels is None else levels
    cm = np.zeros(count) if cm is None else cm
    phi, hold, cap, ind, outcm = [(0, 0)], [(0, 0)], [(0, 0)], [(0, levels[0])], [(0, 0.9)]
    clkq = [(0, 0)]
    for k in range(count):
        start = k * PERIOD
        phi += [(start + 10 * NS, 0), (start + 10 * NS + EDGE, VDD), (start + 50 * NS, VDD),
                (start + 50 * NS + EDGE, 0)]
        hold += [(start + 60 * NS, 0), (start + 60 * NS + EDGE, VDD), (start + 90 * NS, VDD),
                 (start + 90 * NS + EDGE, 0)]
        cap += [(start + 60 * NS, cap[-1][1]), (start + 80 * NS, values[k])]
        ind += [(start, ind[-1][1]), (start + EDGE, levels[k])]
        outcm += [(start + 85 * NS, 0.9 + cm[k]), (start + 95 * NS, 0.9 + cm[k])]
        clkq += [(start + 39.5 * NS, VDD), (start + 40 * NS, 0), (start + 89.5 * NS, 0), (start + 90 * NS, VDD)]
    end = count * PERIOD
    ready = [(0, 0), (ready_from * PERIOD, 0), (ready_from * PERIOD + EDGE, VDD), (end, VDD)]

    rng = np.random.default_rng(3)
    signals = {"cap": cap, "hold": hold, "ready": ready, "ind": ind, "outcm": outcm, "phi": phi, "clkq": clkq}
    breaks = [time for points in signals.values() for time, _ in points]
    step = 0.2 * NS if dense else 5 * NS
    time = np.unique(np.concatenate([breaks, rng.uniform(0, end, int(end / step)), [end]]))
    time = time[time <= end]
    columns = {"time": time}
    for name, points in signals.items():
        columns[name] = np.interp(time, *zip(*points))
    return columns


def settled(values, cm, count=12):
    # the wake post step needs its last ten ready samples within 0.1 mV, so a
    # wake record ends with the output held at its final value
    return list(values) + [values[-1]] * count, np.concatenate([cm, np.zeros(count)])


def tone(amplitude, bin, n=64, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(n) / n + phase)


# figures

def test_sfdr(tmp_path):
    record = tone(0.8, 7) + tone(0.8 * 10 ** (-70 / 20), 21, phase=1.0) + tone(0.8 * 10 ** (-76 / 20), 14)
    write_run(tmp_path / "run.dat", clocked(np.concatenate([np.full(6, 0.5), record]), ready_from=3))
    assert figures(post("sfdr", directory=tmp_path))["sfdr_dbc"] == pytest.approx(70.0, abs=0.1)
    result = figures(post("sfdr", "--bin", "7", directory=tmp_path))
    assert result["sfdr_dbc"] == pytest.approx(70.0, abs=0.1)
    assert result["hd2_dbc"] == pytest.approx(-76.0, abs=0.1)
    assert result["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert result["spur_bin"] == 21


def test_sfdr_spur_off_the_harmonics(tmp_path):
    record = tone(0.8, 7) + tone(0.8 * 10 ** (-66 / 20), 30) + tone(0.8 * 10 ** (-80 / 20), 14) \
        + tone(0.8 * 10 ** (-71 / 20), 21)
    write_run(tmp_path / "run.dat", clocked(np.concatenate([np.full(4, 0.5), record]), ready_from=2))
    result = figures(post("sfdr", "--bin", "7", directory=tmp_path))
    assert result["sfdr_dbc"] == pytest.approx(66.0, abs=0.1)
    assert result["hd2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert result["hd3_dbc"] == pytest.approx(-71.0, abs=0.1)
    assert result["spur_bin"] == 30


def test_sfdr_needs_64_ready_samples(tmp_path):
    write_run(tmp_path / "run.dat", clocked(np.concatenate([[0.5], tone(0.8, 7)]), ready_from=2))
    assert_fails(post("sfdr", directory=tmp_path))


def test_func(tmp_path):
    levels = np.array([-0.6, -0.2, 0.2, 0.6] * 2)
    errors = np.array([50, 1, -2, 3, -4.5, 0.5, 4, -1]) * 1e-3
    write_run(tmp_path / "run.dat", clocked(levels + errors, levels=levels, ready_from=1))
    result = figures(post("func", directory=tmp_path))
    assert result["error_mv"] == pytest.approx(4.5, abs=1e-3)
    assert result["samples"] == 7


def test_offset(tmp_path):
    values = [-0.05, -0.0012, -0.0014, -0.0013]
    write_run(tmp_path / "sim.dat", clocked(values))
    result = figures(post("offset", "--data", "sim.dat", "--vdd", "1.8", directory=tmp_path, vdd=None))
    assert result["offset_mv"] == pytest.approx(-1.3, abs=1e-3)


def test_wake(tmp_path):
    values, cm = settled([0, 0.3, 0.45, 0.4985, 0.5004, 0.4999, 0.5, 0.5], np.array([0, 20, 0, 0, 1, -3.1, 2, 0]) * 1e-3)
    write_run(tmp_path / "run.dat", clocked(values, ready_from=3, cm=cm))
    result = figures(post("wake", "--release", "50e-9", directory=tmp_path))
    assert result["wake_ns"] == pytest.approx(440.25, abs=1e-3)
    assert result["ready_bad_samples"] == 1
    assert result["cm_error_mv"] == pytest.approx(3.1, abs=1e-3)


def test_wake_common_mode_at_edge_4(tmp_path):
    # clkq rises at 89.75 ns and every 100 ns after, so edge 4 after a release
    # at 50 ns ends the hold of period 3, and after 150 ns that of period 4
    values, cm = settled([0, 0.3, 0.45, 0.4985, 0.5004, 0.4999, 0.5, 0.5], np.array([40, 30, 25, -12, 6.5, -3.1, 2, 0]) * 1e-3)
    write_run(tmp_path / "run.dat", clocked(values, ready_from=3, cm=cm))
    result = figures(post("wake", "--release", "50e-9", directory=tmp_path))
    assert result["cm_edge4_mv"] == pytest.approx(12.0, abs=1e-3)
    assert result["cm_error_mv"] == pytest.approx(12.0, abs=1e-3)
    result = figures(post("wake", "--release", "150e-9", "--vcm", "0.91", directory=tmp_path))
    assert result["cm_edge4_mv"] == pytest.approx(3.5, abs=1e-3)
    assert result["cm_error_mv"] == pytest.approx(22.0, abs=1e-3)


def test_wake_judges_only_the_last_release(tmp_path):
    # a first wake-up whose ready samples lie far off must not count
    values, cm = settled([0.3, 0.45, 0.2, 0.1, 0.4985, 0.5004, 0.4999, 0.5, 0.5], np.array([50, 50, 0, 0, 0, 5, 1, 0, 0]) * 1e-3)
    columns = clocked(values, ready_from=5, cm=cm)
    columns["ready"] = np.where(columns["time"] < 140 * NS, VDD, columns["ready"])
    write_run(tmp_path / "run.dat", columns)
    result = figures(post("wake", "--release", "150e-9", directory=tmp_path))
    assert result["ready_bad_samples"] == 0
    assert result["cm_error_mv"] == pytest.approx(5.0, abs=1e-3)
    assert result["wake_ns"] == pytest.approx(440.25, abs=1e-3)


def test_wake_needs_clkq_and_edge_4(tmp_path):
    values, cm = settled([0, 0.3, 0.45, 0.4985, 0.5004, 0.4999, 0.5, 0.5], np.zeros(8))
    columns = clocked(values, ready_from=3, cm=cm)
    write_run(tmp_path / "run.dat", columns)
    assert figures(post("wake", "--release", "50e-9", directory=tmp_path))["wake_ns"] == pytest.approx(440.25, abs=1e-3)
    # three rising edges of clkq follow a release at 1750 ns
    assert_fails(post("wake", "--release", "1750e-9", directory=tmp_path))
    del columns["clkq"]
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("wake", "--release", "50e-9", directory=tmp_path))


def test_wake_passes_a_settled_record(tmp_path):
    # the last ten ready samples spread by 0.09 mV
    values = [0, 0.3, 0.45, 0.4985] + [0.5 + k * 0.01e-3 for k in range(10)]
    write_run(tmp_path / "run.dat", clocked(values, ready_from=4))
    result = figures(post("wake", "--release", "50e-9", directory=tmp_path))
    assert result["ready_bad_samples"] == 0
    assert result["wake_ns"] == pytest.approx(440.25, abs=1e-3)


def test_wake_fails_a_record_that_still_creeps(tmp_path):
    # the held output rises by 0.05 mV a clock to its end, so the last ten
    # ready samples spread by 0.45 mV and the wake time would read short
    values = [0, 0.3, 0.45, 0.4985] + [0.5 + k * 0.05e-3 for k in range(14)]
    write_run(tmp_path / "run.dat", clocked(values, ready_from=3))
    result = post("wake", "--release", "50e-9", directory=tmp_path)
    assert_fails(result)
    assert "0.450 mV" in result.stderr
    # too few ready samples to show a settled output
    write_run(tmp_path / "run.dat", clocked([0, 0.3, 0.45, 0.4985, 0.5, 0.5, 0.5, 0.5], ready_from=3))
    assert_fails(post("wake", "--release", "50e-9", directory=tmp_path))


def test_wake_fails_without_the_held_output(tmp_path):
    values, cm = settled([0, 0.3, 0.45, 0.4985, 0.5004, 0.4999, 0.5, 0.5], np.zeros(8))
    columns = clocked(values, ready_from=3, cm=cm)
    del columns["cap"]
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("wake", "--release", "50e-9", directory=tmp_path))


def restart_run(pd_points, ready_points):
    # releases at 50 and 2350 ns with PD high from 2000 ns between them, where
    # hold and clkq stay low as in the circuit but for one hold pulse as PD
    # rises, as at the ss corners; each release ends on twelve settled samples
    first, first_cm = settled([0, 0.3, 0.45, 0.4985, 0.5004, 0.4999, 0.5, 0.5],
                              np.array([0, 20, 0, -2, 1, -3.1, 2, 0]) * 1e-3)
    second, second_cm = settled([-0.2, 0.1, 0.45, 0.4980, 0.5015, 0.5, 0.4995, 0.5],
                                np.array([100, 80, 9.5, 4, -7.2, 1, 0, 0.5]) * 1e-3)
    values = first + [0.2, -0.3, -0.6, -0.6] + second
    cm = np.concatenate([first_cm, np.full(4, 0.3), second_cm])
    columns = clocked(values, cm=cm)
    time = columns["time"]
    pd = np.interp(time, *zip(*pd_points))
    for name in ("hold", "clkq"):
        columns[name] = np.where(pd > VDD / 2, 0.0, columns[name])
    columns["hold"] = np.where((time > 2080 * NS) & (time < 2085 * NS), VDD, columns["hold"])
    columns["ready"] = np.interp(time, *zip(*ready_points))
    columns["pd"] = pd
    return columns


RESTART_PD = [(0, 0), (2000 * NS, 0), (2000 * NS + EDGE, VDD), (2350 * NS, VDD), (2350 * NS + EDGE, 0), (1, 0)]
RESTART_READY = [(0, 0), (300 * NS, 0), (300 * NS + EDGE, VDD), (2000 * NS, VDD), (2000 * NS + EDGE, 0),
                 (2700 * NS, 0), (2700 * NS + EDGE, VDD), (1, VDD)]


def test_wake_judges_each_release_apart(tmp_path):
    write_run(tmp_path / "run.dat", restart_run(RESTART_PD, RESTART_READY))
    result = figures(post("wake", "--release", "50e-9", "--restart", "2350e-9", directory=tmp_path))
    assert result == {
        "wake_ns": pytest.approx(440.25, abs=1e-3),
        "ready_bad_samples": 1,
        "cm_edge4_mv": pytest.approx(2.0, abs=1e-3),
        "cm_error_mv": pytest.approx(3.1, abs=1e-3),
        "restart_wake_ns": pytest.approx(640.25, abs=1e-3),
        "restart_ready_bad_samples": 2,
        "restart_cm_edge4_mv": pytest.approx(9.5, abs=1e-3),
        "restart_cm_error_mv": pytest.approx(7.2, abs=1e-3),
    }
    result = figures(post("wake", "--release", "2350e-9", directory=tmp_path))
    assert result["wake_ns"] == pytest.approx(640.25, abs=1e-3)
    assert result["ready_bad_samples"] == 2


def test_wake_restart_needs_a_second_release(tmp_path):
    write_run(tmp_path / "run.dat", restart_run(RESTART_PD[:3] + [(1, VDD)], RESTART_READY[:5] + [(1, 0)]))
    assert_fails(post("wake", "--release", "50e-9", "--restart", "2350e-9", directory=tmp_path))
    write_run(tmp_path / "run.dat", restart_run([(0, 0), (1, 0)], RESTART_READY))
    assert_fails(post("wake", "--release", "50e-9", "--restart", "2350e-9", directory=tmp_path))
    columns = restart_run(RESTART_PD, RESTART_READY)
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("wake", "--release", "50e-9", "--restart", "40e-9", directory=tmp_path))
    assert_fails(post("wake", "--release", "50e-9", "--restart", "1900e-9", directory=tmp_path))
    del columns["pd"]
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("wake", "--release", "50e-9", "--restart", "2350e-9", directory=tmp_path))


def step_run(values, tau, dip=0.0, tau_hold=2 * NS):
    columns = clocked(values, dense=True)
    time = columns["time"]

    # the output tracks each new value from the start of its track phase
    start = np.clip(np.floor((time - 10.25 * NS) / PERIOD), -1, len(values) - 1).astype(int)
    new = np.where(start >= 0, np.asarray(values)[start], 0.0)
    old = np.where(start >= 1, np.asarray(values)[start - 1], 0.0)
    since = time - (start * PERIOD + 10.25 * NS)
    columns["outd"] = new + (old - new) * np.exp(-np.clip(since, 0, None) / tau)

    # the next stage pulls the output by dip when hold rises at 60.25 ns
    held = time - (start * PERIOD + 60.25 * NS)
    columns["outd"] -= np.where((start >= 0) & (held > 0), dip * np.exp(-np.clip(held, 0, None) / tau_hold), 0.0)
    return columns


def recovery_ns(dip, tau_hold):
    residual = abs(dip) * np.exp(-29 / tau_hold)
    return tau_hold * np.log(abs(dip) / (1e-3 + residual))


def test_step(tmp_path):
    write_run(tmp_path / "run.dat", step_run([0.1, -0.5, 0.5, 0.1], 4 * NS))
    result = figures(post("step", "--after", "150e-9", directory=tmp_path))
    assert result["settle_ns"] == pytest.approx(4 * np.log(1000), abs=0.05)
    assert result["settled"] == 1
    result = figures(post("step", "--after", "250e-9", directory=tmp_path))
    assert result["settle_ns"] == pytest.approx(4 * np.log(400), abs=0.05)


def test_step_common_mode_at_the_end_of_track(tmp_path):
    # the track phase after 150 ns ends at 250.25 ns
    for end, later in [(0.012, -0.030), (-0.030, 0.012)]:
        columns = step_run([0.1, -0.5, 0.5, 0.1], 4 * NS)
        columns["outcm"] = 0.9 + np.interp(columns["time"], [0, 240 * NS, 245 * NS, 255 * NS, 260 * NS, 1],
                                           [0.05, 0.05, end, end, later, later])
        write_run(tmp_path / "run.dat", columns)
        result = figures(post("step", "--after", "150e-9", directory=tmp_path))
        assert result["cm_end_mv"] == pytest.approx(abs(end) * 1e3, abs=1e-3)
        result = figures(post("step", "--after", "150e-9", "--vcm", "0.91", directory=tmp_path))
        assert result["cm_end_mv"] == pytest.approx(abs(end - 0.01) * 1e3, abs=1e-3)


def test_step_hold_recovery(tmp_path):
    for dip, tau_hold in [(0.3, 2 * NS), (-0.05, 5 * NS)]:
        write_run(tmp_path / "run.dat", step_run([0.1, -0.5, 0.5, 0.1], 4 * NS, dip=dip, tau_hold=tau_hold))
        result = figures(post("step", "--after", "150e-9", directory=tmp_path))
        assert result["hold_recovery_ns"] == pytest.approx(recovery_ns(dip, tau_hold / NS), abs=0.02)
        assert result["settle_ns"] == pytest.approx(4 * np.log(1000), abs=0.05)


def test_step_not_settled(tmp_path):
    write_run(tmp_path / "run.dat", step_run([0.1, -0.5, 0.5, 0.1], 15 * NS))
    result = post("step", "--after", "150e-9", directory=tmp_path)
    assert figures(result) == {"settle_ns": pytest.approx(40.0, abs=1e-3), "settled": 0,
                               "cm_end_mv": pytest.approx(0.0, abs=1e-3),
                               "hold_recovery_ns": pytest.approx(15 * np.log(1 / (1e-3 + np.exp(-79 / 15))) - 50,
                                                                 abs=0.05)}
    assert "note:" in result.stderr


def test_step_needs_its_hold_phase(tmp_path):
    columns = step_run([0.1, -0.5, 0.5, 0.1], 4 * NS)
    late = columns["time"] < 255 * NS
    write_run(tmp_path / "run.dat", {name: values[late] for name, values in columns.items()})
    assert_fails(post("step", "--after", "150e-9", directory=tmp_path))
    columns = step_run([0.1, -0.5, 0.5, 0.1], 4 * NS)
    del columns["outcm"]
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("step", "--after", "150e-9", directory=tmp_path))


# range change and full scale

def range_run(values, ready, fast_edges, rails=((0.12, 1.71), (0.0, 1.8))):
    # ready is given per period as (from, to) in periods; fast changes at the
    # listed times; outn dips to the first rail pair after 30 ns and both
    # outputs touch the second pair before 30 ns
    columns = clocked(values, levels=np.full(len(values), 0.5), ready_from=len(values))
    time = columns["time"]
    points = [(0, 0)]
    for start, end in ready:
        points += [(start * PERIOD, 0), (start * PERIOD + EDGE, VDD), (end * PERIOD, VDD), (end * PERIOD + EDGE, 0)]
    columns["ready"] = np.interp(time, *zip(*points))
    level = VDD
    points = [(0, VDD)]
    for edge in fast_edges:
        points += [(edge, level), (edge + EDGE, VDD - level)]
        level = VDD - level
    columns["fast"] = np.interp(time, *zip(*points))
    (low, high), (early_low, early_high) = rails
    columns["outp"] = np.interp(time, [0, 10 * NS, 20 * NS, 30 * NS, 600 * NS, 610 * NS, 620 * NS, 2 * 1e-6],
                                [early_high, early_high, 0.9, 0.9, 0.9, high, 0.9, 0.9])
    columns["outn"] = np.interp(time, [0, 10 * NS, 20 * NS, 30 * NS, 500 * NS, 510 * NS, 520 * NS, 2 * 1e-6],
                                [early_low, early_low, 0.9, 0.9, 0.9, low, 0.9, 0.9])
    return columns


RANGE_VALUES = [0, 0.4965, 0.4956, 0.4950, 0.2, 0.1, 0.4972, 0.4981, 0.4995, 0.3, 0.1, 0.4945, 0.4951]
RANGE_READY = [(1, 4), (6, 9), (11, 13)]


def test_range(tmp_path):
    write_run(tmp_path / "run.dat", range_run(RANGE_VALUES, RANGE_READY, [410 * NS, 910 * NS]))
    result = figures(post("range", "--release", "30e-9", directory=tmp_path))
    assert result["range_bad_samples"] == 3
    assert result["level_bad_samples"] == 7
    assert result["ready_samples"] == 8
    assert result["out_min_v"] == pytest.approx(0.12, abs=1e-3)
    assert result["out_max_v"] == pytest.approx(1.71, abs=1e-3)


def test_range_rails_in_either_order(tmp_path):
    write_run(tmp_path / "run.dat", range_run(RANGE_VALUES, RANGE_READY, [410 * NS, 910 * NS],
                                              rails=((0.3, 1.52), (0.05, 1.75))))
    result = figures(post("range", "--release", "30e-9", directory=tmp_path))
    assert (result["out_min_v"], result["out_max_v"]) == (pytest.approx(0.3, abs=1e-3), pytest.approx(1.52, abs=1e-3))
    result = figures(post("range", "--release", "0", directory=tmp_path))
    assert (result["out_min_v"], result["out_max_v"]) == (pytest.approx(0.05, abs=1e-3), pytest.approx(1.75, abs=1e-3))


def test_range_needs_ready_in_every_range(tmp_path):
    write_run(tmp_path / "run.dat", range_run(RANGE_VALUES, [(1, 4), (11, 13)], [410 * NS, 910 * NS]))
    assert_fails(post("range", "--release", "30e-9", directory=tmp_path))


def test_range_needs_a_fast_change_and_a_release(tmp_path):
    write_run(tmp_path / "run.dat", range_run(RANGE_VALUES, RANGE_READY, []))
    assert_fails(post("range", "--release", "30e-9", directory=tmp_path))
    write_run(tmp_path / "run.dat", range_run(RANGE_VALUES, RANGE_READY, [410 * NS, 910 * NS]))
    assert_fails(post("range", directory=tmp_path))
    assert_fails(post("range", "--release", "1.2e-6", directory=tmp_path))
    columns = range_run(RANGE_VALUES, RANGE_READY, [410 * NS, 910 * NS])
    del columns["outn"]
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("range", "--release", "30e-9", directory=tmp_path))


def fullscale_run(errors):
    levels = np.array([0.8] * 4 + [-0.8] * 3)
    return clocked(levels + np.asarray(errors), levels=levels, ready_from=2)


def test_fullscale_in_either_order(tmp_path):
    for first, second in [(0.0043, -0.0091), (-0.0091, 0.0043)]:
        write_run(tmp_path / "run.dat", fullscale_run([0.3, 0.05, first, 0.001, 0.002, second, 0]))
        result = figures(post("fullscale", "--levels", "0.8,-0.8", directory=tmp_path))
        assert result["fullscale_error_mv"] == pytest.approx(9.1, abs=1e-3)
        assert result["samples"] == 5


def test_fullscale_needs_every_level(tmp_path):
    write_run(tmp_path / "run.dat", fullscale_run([0.3, 0.05, 0.002, 0.001, 0.002, 0.001, 0]))
    assert_fails(post("fullscale", "--levels", "0.8,-0.8,0.3", directory=tmp_path))
    assert_fails(post("fullscale", "--levels", "0.8", directory=tmp_path))
    assert_fails(post("fullscale", "--levels", "0.8,high", directory=tmp_path))
    assert_fails(post("fullscale", directory=tmp_path))


# failures

def test_missing_file(tmp_path):
    assert_fails(post("offset", directory=tmp_path))


def test_missing_column(tmp_path):
    columns = clocked([0.1, 0.2, 0.3])
    del columns["ready"]
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("offset", directory=tmp_path))
    columns = clocked([0.1, 0.2, 0.3])
    columns["outd"] = columns.pop("phi")
    write_run(tmp_path / "run.dat", columns)
    assert_fails(post("step", directory=tmp_path))


@pytest.mark.parametrize("name, line", [("bad_number.dat", 4), ("short_row.dat", 3)])
def test_garbled_file(name, line):
    result = post("offset", "--data", name, directory=CASES)
    assert_fails(result)
    assert f"{name}:{line}:" in result.stderr


UNUSABLE = {
    "nan": lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan", 1)] + lines[6:],
    "backwards": lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    "repeated": lambda lines: [lines[0].replace("ready", "hold")] + lines[1:],
    "empty": lambda lines: lines[:1],
}


@pytest.mark.parametrize("change", UNUSABLE)
def test_unusable_file(tmp_path, change):
    write_run(tmp_path / "run.dat", clocked([0.1, 0.2, 0.3]))
    lines = (tmp_path / "run.dat").read_text().splitlines()
    (tmp_path / "run.dat").write_text("\n".join(UNUSABLE[change](lines)) + "\n")
    assert_fails(post("offset", directory=tmp_path))


def test_file_without_header(tmp_path):
    columns = clocked([0.1, 0.2, 0.3])
    np.savetxt(tmp_path / "run.dat", np.column_stack(list(columns.values())), fmt="%.8e")
    assert_fails(post("offset", directory=tmp_path))


def test_too_few_samples(tmp_path):
    write_run(tmp_path / "run.dat", clocked([0.1, 0.2, 0.3], ready_from=2))
    assert_fails(post("offset", directory=tmp_path))
    write_run(tmp_path / "run.dat", clocked([0.1, 0.2, 0.3], ready_from=3))
    assert_fails(post("func", directory=tmp_path))
    assert_fails(post("wake", "--release", "0", directory=tmp_path))


def test_missing_supply_or_option(tmp_path):
    write_run(tmp_path / "run.dat", clocked([0.1, 0.2, 0.3]))
    assert_fails(post("offset", directory=tmp_path, vdd=None))
    assert_fails(post("offset", directory=tmp_path, vdd="high"))
    assert_fails(post("wake", directory=tmp_path))
    assert_fails(post("noise", directory=tmp_path))

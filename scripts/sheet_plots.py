import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from datasheet import BIN, RECORD, Failure, bench_option, corner_range, corner_vdd, single
from righolt import measure, post

SIZE = (6.4, 3.6)
DPI = 80
TOLERANCE_MV = measure.TOLERANCE * 1e3


def table(path):
    try:
        return post.read_table(path)
    except post.Failure as error:
        raise Failure(str(error))


def columns(data, *names):
    try:
        return post.columns(data, *names)
    except post.Failure as error:
        raise Failure(str(error))


class Plots:
    def __init__(self, run, config, values, folder):
        self.run = Path(run)
        self.config = config
        self.values = values
        self.folder = Path(folder)
        self.vdd = corner_vdd(config, "tt")
        self.sfdr = None
        self.loop_text = ""

    def figure(self, rows=1, height=None):
        size = (SIZE[0], height or SIZE[1])
        return plt.subplots(rows, 1, figsize=size, sharex=True, squeeze=False)

    def save(self, figure, name, caption):
        figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        path = self.folder / name
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        return name

    def value(self, row, where):
        found = [entry["value"] for entry in self.values if entry["row"] == row and entry["where"] == where]
        if len(found) != 1:
            raise Failure(f"{len(found)} values of {row} at {where}, 1 expected")
        return found[0]

    def samples(self, data):
        t, cap, hold, ready = columns(data, "time", "cap", "hold", "ready")
        return measure.held_samples(t, cap, hold, ready, self.vdd)

    def spectrum(self, caption):
        data = table(self.run / "spec" / "sfdr" / "tt" / "run.dat")
        values = measure.ready_values(self.samples(data))
        if len(values) < RECORD:
            raise Failure(f"sfdr run at tt: {len(values)} ready samples, {RECORD} needed")
        record = values[-RECORD:]
        self.sfdr = measure.sfdr_dbc(record, BIN)

        # the plot must show the record that the sign-off judged
        signed_off = self.value("sfdr", "tt")
        if abs(self.sfdr - signed_off) > 0.01:
            raise Failure(f"SFDR of the tt record is {self.sfdr:.3f} dBc, the sign-off gives {signed_off}")

        power = measure.power_spectrum(record)
        level = 10 * np.log10(np.maximum(power / power[BIN], 1e-15))
        bins = np.arange(1, len(power))
        figure, axes = self.figure()
        axis = axes[0, 0]
        axis.vlines(bins, -140, level[1:], color="C0", linewidth=1.5)
        axis.plot(bins, level[1:], "o", color="C0", markersize=3)
        axis.axhline(-self.sfdr, color="C3", linestyle="--", linewidth=1, label=f"SFDR {self.sfdr:.1f} dBc")
        axis.set_ylim(-120, 5)
        axis.set_xlim(0, len(power))
        axis.set_xlabel(f"bin of a {RECORD}-sample record at 10 MHz (fundamental at bin {BIN})")
        axis.set_ylabel("dBc")
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(alpha=0.3)
        return self.save(figure, "datasheet_spectrum.png", caption)

    def step(self, caption):
        data = table(self.run / "spec" / "step" / "tt" / "run.dat")
        t, outd, phi = columns(data, "time", "outd", "phi")
        after = bench_option(self.config, "step", "--after")
        rises = measure.edges(t, phi, self.vdd / 2, "rise")
        rises = rises[rises > after]
        if len(rises) == 0:
            raise Failure("step run at tt: no track phase after the step")
        t0 = rises[0]
        falls = measure.edges(t, phi, self.vdd / 2, "fall")
        falls = falls[falls > t0]
        later = [sample for sample in self.samples(data) if len(falls) and sample.time > falls[0]]
        if not later:
            raise Failure("step run at tt: no held sample after the track phase")
        held = later[0].value
        settle = self.value("settling", "tt")

        start, stop = t0 - 20e-9, falls[0]
        inside = (t >= start) & (t <= stop)
        time_ns = (t[inside] - t0) * 1e9
        figure, axes = self.figure(2, 4.2)
        axes[0, 0].plot(time_ns, outd[inside], color="C0")
        axes[0, 0].set_ylabel("OUTP - OUTN (V)")
        error = np.clip((outd[inside] - held) * 1e3, -10, 10)
        axes[1, 0].plot(time_ns, error, color="C0")
        axes[1, 0].axhspan(-TOLERANCE_MV, TOLERANCE_MV, color="C2", alpha=0.2, label="1 mV band")
        axes[1, 0].axvline(settle, color="C3", linestyle="--", linewidth=1, label=f"settled at {settle:.1f} ns")
        axes[1, 0].set_ylim(-10, 10)
        axes[1, 0].set_ylabel("error (mV)")
        axes[1, 0].set_xlabel("time from the start of tracking (ns)")
        axes[1, 0].legend(loc="upper right", fontsize=8)
        for axis in axes[:, 0]:
            axis.grid(alpha=0.3)
        return self.save(figure, "datasheet_step.png", caption)

    def wake(self, caption):
        data = table(self.run / "spec" / "wake" / "tt" / "run.dat")
        t, cap, ready, outcm = columns(data, "time", "cap", "ready", "outcm")
        release = bench_option(self.config, "wake", "--release")
        wake_ns = self.value("wake", "tt")
        # the bench powers down again for its restart case, which ends the plot
        pd = columns(data, "pd")[0]
        rises = measure.edges(t, pd, self.vdd / 2, "rise")
        rises = rises[rises > release]
        end = rises[0] if len(rises) else t[-1]
        samples = [sample for sample in self.samples(data) if release < sample.time < end]

        inside = (t >= release - 100e-9) & (t < end)
        time_us = (t[inside] - release) * 1e6
        figure, axes = self.figure(3, 5.0)
        axes[0, 0].plot(time_us, cap[inside], color="0.6", linewidth=0.8)
        for ready_flag, marker in ((False, "x"), (True, "o")):
            chosen = [sample for sample in samples if sample.ready == ready_flag]
            axes[0, 0].plot([(sample.time - release) * 1e6 for sample in chosen], [sample.value for sample in chosen],
                            marker, color="C0", markersize=4, label="held, READY high" if ready_flag else "held, not ready")
        axes[0, 0].axvline(wake_ns / 1e3, color="C3", linestyle="--", linewidth=1, label=f"within 0.1% at {wake_ns:.0f} ns")
        axes[0, 0].set_ylabel("sample (V)")
        axes[0, 0].legend(loc="lower right", fontsize=7)
        axes[1, 0].plot(time_us, outcm[inside], color="C1")
        axes[1, 0].set_ylabel("output CM (V)")
        axes[2, 0].plot(time_us, ready[inside], color="C2")
        axes[2, 0].set_ylabel("READY (V)")
        axes[2, 0].set_xlabel("time from the release of PD (us)")
        for axis in axes[:, 0]:
            axis.grid(alpha=0.3)
        return self.save(figure, "datasheet_wake.png", caption)

    def loop(self, runs, caption):
        figure, axes = self.figure(2, 4.6)
        sentences = []
        for run in sorted(runs, key=lambda run: corner_range(run["name"])[1]):
            corner, bench_range = corner_range(run["name"])
            if corner != "tt":
                raise Failure(f"loop_ac run at {corner}; the plot is of tt")
            style = "-" if bench_range == "fast" else "--"
            for state, color in (("open", "C0"), ("closed", "C1")):
                data = ac_table(run["folder"] / f"loop_{state}.dat")
                label = f"{bench_range}, next stage {state}"
                axes[0, 0].semilogx(data["frequency"], data["db_t"], style, color=color, label=label)
                axes[1, 0].semilogx(data["frequency"], data["ph_t"], style, color=color)
            figures = {name: single(run, name) for name in
                       ("fu_track_open_hz", "pm_track_open_deg", "pm_track_closed_deg", "t0_track_open_db")}
            sentences.append(
                f"In the {bench_range} range T is {figures['t0_track_open_db']:.1f} dB at 10 kHz and crosses 0 dB at "
                f"{figures['fu_track_open_hz'] / 1e6:.2f} MHz, with a phase margin of "
                f"{figures['pm_track_open_deg']:.1f} degrees with the next stage's switch open "
                f"and {figures['pm_track_closed_deg']:.1f} degrees with it closed."
            )
        axes[0, 0].axhline(0, color="0.3", linewidth=0.8)
        axes[0, 0].set_ylabel("|T| (dB)")
        axes[0, 0].legend(loc="lower left", fontsize=7)
        axes[1, 0].set_ylabel("phase of T (deg)")
        axes[1, 0].set_xlabel("frequency (Hz)")
        for axis in axes[:, 0]:
            axis.grid(alpha=0.3, which="both")
        self.loop_text = " ".join(sentences)
        return self.save(figure, "datasheet_loop.png", caption)

    def droop(self, runs, caption):
        figure, axes = self.figure(2, 4.6)
        for index, run in enumerate(runs):
            data = table(run["folder"] / "run.dat")
            t, outd, outcm = columns(data, "time", "outd", "outcm")
            held = single(run, "held_v")
            base = float(np.interp(10e-6, t, outcm))
            after = t >= 10e-6
            corner, bench_range = corner_range(run["name"])
            label = f"{corner}, {bench_range}"
            axes[0, 0].semilogx(t[after], (outd[after] - held) * 1e3, color=f"C{index}", label=label)
            axes[1, 0].semilogx(t[after], (outcm[after] - base) * 1e3, color=f"C{index}")
        band = held * 1e3 * 1e-3
        axes[0, 0].axhspan(-band, band, color="0.5", alpha=0.3)
        axes[0, 0].set_yscale("symlog", linthresh=1)
        axes[0, 0].set_ylabel("differential drift (mV)")
        axes[0, 0].legend(loc="upper left", fontsize=7)
        axes[1, 0].set_yscale("symlog", linthresh=1)
        axes[1, 0].set_ylabel("common-mode drift (mV)")
        axes[1, 0].set_xlabel("time (s)")
        for axis in axes[:, 0]:
            axis.grid(alpha=0.3, which="both")
        return self.save(figure, "datasheet_droop.png", caption + ", grey band 0.1% of the held level")


def ac_table(path):
    try:
        with open(path) as file:
            names = file.readline().split()
            rows = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")
    wanted = ["frequency", "db_t", "ph_t"]
    if any(name not in names for name in wanted) or not rows:
        raise Failure(f"{path}: no {', '.join(wanted)} columns")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise Failure(f"{path}: not a number")
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise Failure(f"{path}: garbled row")
    return {name: data[:, names.index(name)] for name in wanted}

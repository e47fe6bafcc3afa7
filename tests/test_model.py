import cmath
import math
import os

import numpy as np
import pytest

from righolt import characterise, model

CASES = os.path.join(os.path.dirname(__file__), "cases")
BOLTZMANN = 1.380649e-23


def parameters(t0_db=80.0, fu_hz=300e6, pm_deg=89.99, delta=0.0, k_in=0.3, k_fb=0.3, step=0.0):
    # a pair whose transconductance falls by delta at the full-scale gate voltage
    gm, full = 500e-6, 0.3 * 0.8
    volts = np.linspace(-0.4, 0.4, 161)
    amps = gm * (volts - delta * volts**3 / (3 * full**2))
    out = np.linspace(-0.9, 0.9, 37)
    levels = np.linspace(-0.8, 0.8, 9)[[4, 0, 8, 2, 6, 1, 7, 3, 5]]
    slopes = np.resize([5.0, -5.0, 2.5, -2.5], len(levels))
    return {
        "pair_volts": volts.tolist(),
        "pair_amps": amps.tolist(),
        "drive_out_volts": out.tolist(),
        "drive_volts": (out / 80).tolist(),
        "slew_rise_v_per_us": 1e4,
        "slew_fall_v_per_us": 1e4,
        "track_ns": 49.0,
        "tracked_volts": levels.tolist(),
        "held_volts": (levels + step * levels**2 * slopes).tolist(),
        "tracked_v_per_us": slopes.tolist(),
        "noise_uv": 500.0,
        "k_in": k_in,
        "k_fb": k_fb,
        "t0_db": t0_db,
        "fu_hz": fu_hz,
        "pm_deg": pm_deg,
    }


def test_ktc_of_a_known_capacitor():
    # white resistor noise through one RC pole integrates to kT/C
    r, c = 1e3, 1e-12
    frequency = np.logspace(0, 14, 1401)
    density = np.sqrt(4 * BOLTZMANN * 300 * r) / np.sqrt(1 + (2 * np.pi * frequency * r * c) ** 2)
    expected = math.sqrt(BOLTZMANN * 300 / c) * 1e6
    assert characterise.integrated_noise_uv(frequency, density) == pytest.approx(expected, rel=0.01)


def test_gain_error_of_a_known_loop_gain():
    # linear pair and output stage, T0 = 100: the output is 1/(1 + T0) low
    found = model.TrackAndHold(parameters(t0_db=40.0), "fast").gain_error_pct()
    assert found == pytest.approx(-100 / 101, rel=0.01)


def test_gain_error_follows_the_divider_ratio():
    found = model.TrackAndHold(parameters(t0_db=120.0, k_in=0.303), "fast").gain_error_pct()
    assert found == pytest.approx(1.0, rel=0.01)


def test_hd3_of_a_known_cubic_pair():
    # the tracking error (fin / fu) cos / (1 - delta sin^2) needs the pair's
    # falling transconductance, so HD3 is near (fin / fu) * delta / 4
    delta, fu = 0.2, 300e6
    th = model.TrackAndHold(parameters(delta=delta, fu_hz=fu), "fast")
    figures = th.figures()
    fin = model.BIN / model.POINTS * model.CLOCK_HZ["fast"]
    theta = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    error = np.fft.rfft(np.cos(theta) / (1 - delta * np.sin(theta) ** 2)) / 128
    expected = 20 * math.log10(fin / fu * abs(error[3]))
    assert expected == pytest.approx(20 * math.log10(fin / fu * delta / 4), abs=1.5)
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(-expected, abs=0.5)


def test_hd3_of_a_known_hold_step():
    # held = y + q y^2 dy/dt puts q A^2 w / 4 into the third harmonic, w in rad/us
    q = 1e-3
    figures = model.TrackAndHold(parameters(step=q), "fast").figures()
    w = 2 * math.pi * model.BIN / model.POINTS * model.CLOCK_HZ["fast"] * 1e-6
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(q * 0.8**2 * w / 4), abs=0.3)


def test_loop_poles_round_trip():
    t0, wu, pm = 100.0, 2 * math.pi * 35e6, 70.0
    p1, p2 = model.loop_poles(t0, wu, pm)
    gain = t0 / ((1 + 1j * wu / p1) * (1 + 1j * wu / p2))
    assert abs(gain) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(pm, abs=1e-4)
    assert p1 < p2


def test_loop_figures_of_one_pole():
    frequency = np.logspace(3, 10, 281)
    t0, pole = 100.0, 350e3
    gain = t0 / (1 + 1j * frequency / pole)
    table = {
        "frequency": frequency,
        "t_re": gain.real,
        "t_im": gain.imag,
        "kin_re": np.full_like(frequency, 0.29),
        "kfb_re": np.full_like(frequency, 0.28),
    }
    found = characterise.loop_figures(table)
    assert found["t0_db"] == pytest.approx(40.0, abs=0.01)
    assert found["fu_hz"] == pytest.approx(pole * math.sqrt(t0**2 - 1), rel=0.01)
    assert found["pm_deg"] == pytest.approx(90.6, abs=0.2)
    assert (found["k_in"], found["k_fb"]) == (pytest.approx(0.29), pytest.approx(0.28))


@pytest.mark.parametrize("rise, fall", [(2.0, 5.0), (5.0, 2.0)])
def test_slew_in_both_directions(rise, fall):
    t = np.linspace(0, 1e-6, 1001)
    up = np.clip((t - 0.1e-6) * rise * 1e6, 0, 1.0)
    down = np.clip((t - 0.6e-6) * fall * 1e6, 0, 1.0)
    found = characterise.slew_v_per_us(t, up - down)
    assert found == (pytest.approx(rise, rel=0.01), pytest.approx(fall, rel=0.01))


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.Failure, match="cannot read"):
        model.load_table(str(tmp_path / "absent.toml"))


@pytest.mark.parametrize("case", ["model_garbled.toml", "model_not_generated.toml"])
def test_garbled_table_fails(case):
    with pytest.raises(model.Failure):
        model.load_table(os.path.join(CASES, case))


def test_missing_parameter_fails():
    table = model.load_table(os.path.join(CASES, "model_missing_key.toml"))
    with pytest.raises(model.Failure, match="fu_hz"):
        model.lookup(table, "tt", "fast")


def test_missing_corner_fails():
    table = model.load_table(os.path.join(CASES, "model_missing_key.toml"))
    with pytest.raises(model.Failure, match="ss_cold"):
        model.lookup(table, "ss_cold", "fast")


def test_incoherent_input_fails():
    with pytest.raises(model.Failure, match="coherent"):
        model.TrackAndHold(parameters(), "fast").figures(fin=1e6)


def test_cli_prints_figures(tmp_path, capsys):
    path = tmp_path / "table.toml"
    path.write_text(f"# {model.GENERATED}\n\n" + characterise.toml_section("tt.fast", parameters()))
    assert model.main(["--mode", "fast", "--corner", "tt", "--fin", "1.09375e6", "--table", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["noise_uv"]) == 500.0
    assert float(lines["sfdr_db"]) > 80


def test_cli_fails_on_missing_table(tmp_path, capsys):
    assert model.main(["--table", str(tmp_path / "absent.toml")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_committed_table_covers_every_corner_and_range():
    table = model.load_table()
    for corner in characterise.CORNERS:
        for range_name in characterise.RANGES:
            model.lookup(table, corner, range_name)


def test_held_samples_of_a_known_ramp():
    # tracks a 2 V/us ramp while PHI is high; the next stage's capacitor holds
    # what the output reached, plus 1 mV
    tclk, vdd = 100e-9, 1.8
    t = np.arange(0, 3 * tclk, 0.1e-9)
    phase = t % tclk
    phi = np.where(phase < 49e-9, vdd, 0.0)
    hold = np.where((phase > 51e-9) & (phase < 99e-9), vdd, 0.0)
    ramp = 2e6 * t
    ends = np.floor(t / tclk) * tclk + 49e-9
    out = np.where(phi > 0, ramp, 2e6 * ends)
    cap = np.where(phase > 51e-9, 2e6 * ends + 1e-3, 0.0)
    table = {"time": t, "phi": phi, "hold": hold, "cap": cap, "out": out}
    tracked, slopes, held, track_ns = characterise.held_samples(table, vdd, 3)
    assert tracked == pytest.approx([0.098, 0.298, 0.498], abs=1e-3)
    assert slopes == pytest.approx([2.0, 2.0, 2.0], rel=0.02)
    assert np.array(held) - np.array(tracked) == pytest.approx([1e-3] * 3, abs=2e-4)
    assert track_ns == pytest.approx(49.0, abs=0.2)


def test_wrong_number_of_track_phases_fails():
    t = np.linspace(0, 1e-6, 101)
    table = {"time": t, "phi": np.zeros_like(t), "hold": np.zeros_like(t), "cap": t, "out": t}
    with pytest.raises(characterise.Failure, match="track phases"):
        characterise.held_samples(table, 1.8, 32)


def test_missing_simulation_output_fails(tmp_path):
    with pytest.raises(characterise.Failure, match="cannot read"):
        characterise.read_columns(str(tmp_path / "absent.dat"))

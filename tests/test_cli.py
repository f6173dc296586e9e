# ==========================================================================
# tests/test_cli.py
# Command-line measurements and their failures
# ==========================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.cli import main, spice_number

BOLTZMANN = 1.380649e-23

ROOT = Path(__file__).parent.parent


def write_pairs(path, t, v):
    path.write_text("".join(f" {a: .8e}  {b: .8e} \n" for a, b in zip(t, v)))
    return path


def figures_in(output):
    pairs = [line.split(" = ") for line in output.splitlines()
             if " = " in line]
    return {name: float(value) for name, value in pairs}


def figures(capsys):
    return figures_in(capsys.readouterr().out)


@pytest.fixture
def rc_step(tmp_path):
    t = np.linspace(0, 400e-6, 4001)
    v = 0.3 + 0.01 * np.where(t > 100e-6, np.exp(-(t - 100e-6) / 20e-6), 1)
    return write_pairs(tmp_path / "settle.txt", t, v)


# ---------------------------------------------------------------- numbers

@pytest.mark.parametrize("text, value", [
    ("10m", 10e-3), ("2.5u", 2.5e-6), ("1meg", 1e6), ("300", 300.0),
    ("1e-3", 1e-3), ("-200m", -0.2), ("4.7n", 4.7e-9), ("50k", 5e4)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


# ---------------------------------------------------------------- commands

def test_settle(rc_step, capsys):
    assert main(["settle", str(rc_step), "--ref-at", "390u", "--band", "2m",
                 "--start", "100u", "--end", "390u"]) == 0
    result = figures(capsys)
    assert result["settle_us"] == pytest.approx(20 * math.log(5), rel=1e-3)
    assert result["excursion_mv"] == pytest.approx(10, abs=0.01)


def test_excursion(rc_step, capsys):
    assert main(["excursion", str(rc_step), "--ref", "0.3", "--start", "200u",
                 "--end", "300u", "--name", "out_excursion_mv"]) == 0
    assert figures(capsys)["out_excursion_mv"] == \
        pytest.approx(10 * math.exp(-5), rel=1e-3)


def test_ac_in_db_and_complex(simulated, capsys):
    assert main(["ac", str(simulated / "bandpass_acdb.txt")]) == 0
    in_db = figures(capsys)
    assert main(["ac", "--complex", str(simulated / "bandpass_ac.txt")]) == 0
    complex_data = figures(capsys)
    for result in (in_db, complex_data):
        assert result["pole_hz"] == pytest.approx(250, rel=0.02)
        assert result["hp_corner_hz"] == pytest.approx(0.0995, rel=0.02)
        assert result["gain_db"] == pytest.approx(0, abs=0.05)
        assert set(result) == {"gain_db", "pole_hz", "hp_corner_hz",
                               "peaking_db"}


def test_step(simulated, capsys):
    assert main(["step", str(simulated / "bandpass_tran.txt"), "--step", "1m",
                 "--after", "636.62u", "--amplitude", "100m"]) == 0
    assert figures(capsys)["step_gain_pct"] == pytest.approx(63.2, abs=0.1)


def test_step_on_second_vector(simulated, capsys):
    assert main(["step", str(simulated / "bandpass_tran.txt"), "--signal", "1",
                 "--step", "1m", "--after", "1m", "--amplitude", "100m"]) == 0
    assert figures(capsys)["step_gain_pct"] == pytest.approx(100, abs=0.01)


def test_thd(tmp_path, capsys):
    t = np.linspace(0, 0.1, 20001)
    v = 0.3 + 0.1 * np.sin(2 * np.pi * 50 * t) + \
        0.001 * np.sin(2 * np.pi * 150 * t)
    path = write_pairs(tmp_path / "thd.txt", t, v)
    assert main(["thd", str(path), "--f0", "50", "--periods", "2"]) == 0
    assert figures(capsys)["thd_pct"] == pytest.approx(1.0, rel=2e-3)


def test_selftest(capsys):
    assert main(["selftest", "--code", "67", "--latency", "2",
                 "--pole-ac", "250"]) == 0
    result = figures(capsys)
    assert result["pole_code_hz"] == pytest.approx(244.85, abs=0.01)
    assert result["code_error_pct"] == pytest.approx(2.06, abs=0.01)


# ---------------------------------------------------------------- failures

def test_missing_file_fails(tmp_path, capsys):
    assert main(["thd", str(tmp_path / "absent.txt"), "--f0", "50",
                 "--periods", "2"]) == 1
    assert "absent.txt" in capsys.readouterr().err


def test_truncated_file_fails(rc_step, capsys):
    rc_step.write_text(rc_step.read_text()[:-7])
    assert main(["settle", str(rc_step), "--ref", "0.3", "--band", "2m",
                 "--start", "100u", "--end", "390u"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_signal_fails(rc_step):
    assert main(["step", str(rc_step), "--signal", "1", "--step", "100u",
                 "--after", "10u", "--amplitude", "1"]) == 1


def test_missing_crossing_fails(tmp_path):
    freq = np.logspace(0, 4, 41)
    path = write_pairs(tmp_path / "flat.txt", freq, np.zeros_like(freq))
    assert main(["ac", str(path)]) == 1


def test_bad_argument_exits_nonzero():
    with pytest.raises(SystemExit) as exit_info:
        main(["thd", "file.txt", "--f0", "fifty", "--periods", "2"])
    assert exit_info.value.code != 0


def test_module_entry_point(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1 \n 1 x \n")
    command = [sys.executable, "-m", "measure.cli", "step", str(garbled),
               "--step", "0.5", "--after", "0.2", "--amplitude", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                         check=False)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "garbled" in run.stderr


# ---------------------------------------------------------------- moved input

def write_follow(tmp_path, pole_hz, step, delay=0.0):
    """First-order follow of an input moved in sleep, with two kicks."""
    tau = 1 / (2 * math.pi * pole_hz)
    t = np.linspace(0, 12e-3, 120001)
    inp = np.where(t > 2e-3, 0.3 + step, 0.3)
    woken = np.clip(t - 5e-3 - delay, 0, None)
    out = np.where(t > 5e-3 + delay, 0.3 + step * (1 - np.exp(-woken / tau)),
                   0.3)
    gate = np.zeros_like(t)
    for start in (6.3e-3, 7.3e-3):
        inside = (t >= start) & (t <= start + 50e-6)
        out = np.where(inside, out - 0.07, out)
        gate = np.where(inside, 1.8, gate)
    tran = tmp_path / "tran.txt"
    tran.write_text("".join(f" {a: .10e} {b: .10e} {a: .10e} {c: .10e} "
                            f"{a: .10e} {d: .10e}\n"
                            for a, b, c, d in zip(t, out, inp, gate)))
    freq = np.logspace(0, 4, 401)
    response = 1 / (1 + 1j * freq / pole_hz)
    ac_file = tmp_path / "ac.txt"
    ac_file.write_text("".join(f" {f: .10e} {r.real: .10e} {r.imag: .10e}\n"
                               for f, r in zip(freq, response)))
    return tran, ac_file


FOLLOW = ["--before", "1m:1.9m", "--after", "4m:4.9m", "--wake", "5m",
          "--end", "12m", "--band", "2m", "--recovery", "20u"]


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_follow_of_an_ideal_filter(tmp_path, capsys, step):
    tran, ac_file = write_follow(tmp_path, 250.0, step)
    assert main(["follow", str(tran), str(ac_file)] + FOLLOW) == 0
    result = figures(capsys)
    # 3 dB under the gain at 20 Hz, as the pole is read
    pole = 250.0 * math.sqrt(10 ** 0.3 * (1 + (20 / 250.0) ** 2) - 1)
    follow = 1e6 * math.log(25) / (2 * math.pi * 250.0)
    ideal = 1e6 * math.log(25) / (2 * math.pi * pole)
    assert result["pole_hz"] == pytest.approx(pole, rel=1e-3)
    assert result["in_step_mv"] == pytest.approx(1e3 * step, rel=1e-3)
    assert result["wake_follow_us"] == pytest.approx(follow, rel=1e-3)
    assert result["wake_ideal_us"] == pytest.approx(ideal, rel=1e-3)
    assert result["wake_excess_us"] == pytest.approx(follow - ideal, abs=2)


def test_follow_late_by_a_delay(tmp_path, capsys):
    tran, ac_file = write_follow(tmp_path, 250.0, 0.05, delay=200e-6)
    assert main(["follow", str(tran), str(ac_file)] + FOLLOW) == 0
    assert figures(capsys)["wake_excess_us"] == pytest.approx(208.2, abs=2)


def test_follow_needs_three_signals(tmp_path, capsys):
    tran, ac_file = write_follow(tmp_path, 250.0, 0.05)
    write_pairs(tran, [0, 1e-3, 12e-3], [0.3, 0.3, 0.3])
    assert main(["follow", str(tran), str(ac_file)] + FOLLOW) == 1
    assert "expected OUT, IN" in capsys.readouterr().err


def test_follow_truncated_fails(tmp_path, capsys):
    tran, ac_file = write_follow(tmp_path, 250.0, 0.05)
    tran.write_text(tran.read_text()[:-30])
    assert main(["follow", str(tran), str(ac_file)] + FOLLOW) == 1


# ---------------------------------------------------------------- noise and worst

def test_noise_contributions(simulated, capsys):
    assert main(["noise", str(simulated / "noise_totals.raw"), "--top", "2"]) == 0
    output = capsys.readouterr().out
    lines = output.splitlines()
    assert lines[1].split()[:2] == ["1", "r1"]
    assert lines[1].split()[-2] == "75.0"
    assert lines[2].split()[:2] == ["2", "r2"]
    assert "r.xp1" in output
    assert figures_in(output) == {"poly_silent": 3.0}


def test_noise_with_poly_bodies(simulated, capsys):
    assert main(["noise", str(simulated / "noise_poly.raw"),
                 "--op", str(simulated / "noise_op.raw"),
                 "--head", "xh", "--head-node", "h"]) == 0
    figures = figures_in(capsys.readouterr().out)
    poly = figures["in_noise_poly_uvrms"]
    devices = figures["in_noise_devices_uvrms"]
    assert poly == pytest.approx(
        1e6 * math.sqrt(4 * BOLTZMANN * 300.15 * 1.000125e6 * 1000), rel=2e-3)
    assert figures["in_noise_uvrms"] == pytest.approx(math.hypot(poly, devices))
    assert figures["poly_counted"] == 2.0
    assert 0 < figures["poly_share_pct"] < 100


def test_noise_bodies_need_the_reference(simulated, capsys):
    assert main(["noise", str(simulated / "noise_poly.raw"),
                 "--op", str(simulated / "noise_op.raw")]) == 1
    assert "--head" in capsys.readouterr().err


def test_noise_truncated_fails(simulated, tmp_path, capsys):
    path = tmp_path / "cut.raw"
    path.write_text((simulated / "noise_totals.raw").read_text()[:-40])
    assert main(["noise", str(path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_over_logs(tmp_path, capsys, order):
    logs = [tmp_path / "a.log", tmp_path / "b.log"]
    logs[order[0]].write_text("settle_us = 140\n")
    logs[order[1]].write_text("settle_us = 95\n")
    assert main(["worst", str(logs[0]), str(logs[1]), "--figure",
                 "settle_us", "--pick", "max"]) == 0
    assert figures(capsys) == {"settle_us": 140.0}


def test_worst_with_missing_figure_fails(tmp_path, capsys):
    good = tmp_path / "a.log"
    good.write_text("settle_us = 140\n")
    empty = tmp_path / "b.log"
    empty.write_text("ngspice-45 done\n")
    assert main(["worst", str(good), str(empty), "--figure", "settle_us",
                 "--pick", "max"]) == 1
    assert capsys.readouterr().out == ""

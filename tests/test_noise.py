# ==========================================================================
# tests/test_noise.py
# Noise totals and contributions from raw files
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measure.noise import (contributions, noise_totals, poly_body_noise,
                           poly_head_ohm, poly_lengths, read_raw, silent_poly,
                           zero_bias_bodies)

BOLTZMANN = 1.380649e-23
CASES = Path(__file__).parent / "cases"


def write_raw(path, vectors, flags="real"):
    lines = ["Title: synthetic", "Date: none", "Plotname: Integrated Noise",
             f"Flags: {flags}", f"No. Variables: {len(vectors)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage"
              for index, name in enumerate(vectors)]
    lines.append("Values:")
    values = [f"{value:.15e}" for value in vectors.values()]
    lines.append(f" 0\t{values[0]}")
    lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- known divider

def test_divider_total(simulated):
    total, _ = noise_totals(read_raw(simulated / "noise_totals.raw"))
    # 1k over 3k at 27 C, 1 Hz to 1001 Hz, referred by the gain of 0.75
    output = math.sqrt(4 * BOLTZMANN * 300.15 * 750 * 1000)
    assert total == pytest.approx(output / 0.75, rel=1e-3)


def test_output_total(simulated):
    total, _ = noise_totals(read_raw(simulated / "noise_totals.raw"), "onoise")
    assert total == pytest.approx(
        math.sqrt(4 * BOLTZMANN * 300.15 * 750 * 1000), rel=1e-3)


def test_divider_shares(simulated):
    total, devices = noise_totals(read_raw(simulated / "noise_totals.raw"))
    ranked = contributions(total, devices, 2)
    assert [item.device for item in ranked] == ["r1", "r2"]
    assert ranked[0].share_pct == pytest.approx(75.0, abs=0.01)
    assert ranked[1].share_pct == pytest.approx(25.0, abs=0.01)
    assert ranked[0].vrms == pytest.approx(total * math.sqrt(0.75), rel=1e-6)


def test_components_fold_into_devices(simulated):
    _, devices = noise_totals(read_raw(simulated / "noise_totals.raw"))
    assert "r1" in devices
    assert not any(name.endswith(("_thermal", "_1overf")) for name in devices)


def test_poly_with_silent_body(simulated):
    _, devices = noise_totals(read_raw(simulated / "noise_totals.raw"))
    assert silent_poly(devices) == ["r.xh", "r.xp1", "r.xp3"]


# ---------------------------------------------------------------- silent poly bodies

def test_reference_head(simulated):
    op = read_raw(simulated / "noise_op.raw")
    assert poly_head_ohm(op, "xh", "h") == pytest.approx(100.0, rel=1e-6)


def test_body_from_its_head(simulated):
    op = read_raw(simulated / "noise_op.raw")
    _, devices = noise_totals(read_raw(simulated / "noise_poly.raw"))
    bodies = poly_body_noise(devices, op, 100.0, skip=("r.xh",))
    assert set(bodies) == {"r.xp1", "r.xp3"}
    # the body sees 0.25 V, so its resistance is 1meg (1 + 2.5e-4)
    body_ohm = 1e6 * (1 + 1e-3 * 0.25 * 1e6 / (1e6 + 1e6 + 200))
    assert bodies["r.xp3"] == pytest.approx(
        math.sqrt(4 * BOLTZMANN * 300.15 * body_ohm * 1000), rel=2e-3)
    assert bodies["r.xp1"] < 1e-3 * bodies["r.xp3"]


def test_body_without_current(simulated):
    op = read_raw(simulated / "noise_op.raw")
    _, devices = noise_totals(read_raw(simulated / "noise_poly.raw"))
    op["i(@b.xp1.brbody[i])"] = np.zeros(1)
    with pytest.raises(ValueError, match="r.xp1 carries no current"):
        poly_body_noise(devices, op, 100.0, skip=("r.xh",))


def test_body_without_current_from_zero_bias(simulated):
    op = read_raw(simulated / "noise_op.raw")
    _, devices = noise_totals(read_raw(simulated / "noise_poly.raw"))
    bodies = poly_body_noise(devices, op, 100.0, skip=("r.xh",))
    op["i(@b.xp3.brbody[i])"] = np.zeros(1)
    scaled = poly_body_noise(devices, op, 100.0, skip=("r.xh",),
                             zero_bias={"r.xp3": 4e6})
    # four times the body of 1meg, so twice the noise voltage
    assert scaled["r.xp3"] == pytest.approx(2 * bodies["r.xp3"], rel=1e-3)
    assert scaled["r.xp1"] == bodies["r.xp1"]


def test_body_with_a_drop_below_tolerance(simulated):
    op = read_raw(simulated / "noise_op.raw")
    _, devices = noise_totals(read_raw(simulated / "noise_poly.raw"))
    op["xp3.t2"] = op["xp3.t1"] - 1e-7
    with pytest.raises(ValueError, match="r.xp3 carries no current"):
        poly_body_noise(devices, op, 100.0, skip=("r.xh",))


# ---------------------------------------------------------------- poly lengths

LENGTHS = CASES / "poly_lengths.cir"


def test_lengths_through_the_hierarchy():
    resolve = poly_lengths([LENGTHS])
    assert resolve("xdut.xtop") == ("sky130_fd_pr__res_xhigh_po_0p35", 30.0)
    assert resolve("xdut.xbot") == ("sky130_fd_pr__res_xhigh_po_0p35", 10.0)
    assert resolve("xhead") == ("sky130_fd_pr__res_xhigh_po_0p35", 10.0)


@pytest.mark.parametrize("path, message", [
    ("xdut.xnone", "no xnone in divider"),
    ("xnone.xtop", "no xnone in the top level"),
    ("xdut", "has no L"),
    ("xdut.xodd", "not a plain number"),
])
def test_lengths_that_cannot_be_read(path, message):
    with pytest.raises(ValueError, match=message):
        poly_lengths([LENGTHS])(path)


def test_lengths_need_their_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        poly_lengths([tmp_path / "none.cir"])


def scaled_op(reference_ohm):
    return {"i(@b.xhead.x0.brbody[i])": np.array([0.1 / reference_ohm]),
            "xhead.x0.t1": np.array([0.1]), "xhead.x0.t2": np.array([0.0])}


def test_zero_bias_scaled_by_length():
    resolve = poly_lengths([LENGTHS])
    bodies = zero_bias_bodies(scaled_op(2e5), ["r.xdut.xtop.x0",
                                               "r.xdut.xbot.x0"],
                              "r.xhead.x0", resolve)
    assert bodies["r.xdut.xtop.x0"] == pytest.approx(6e5)
    assert bodies["r.xdut.xbot.x0"] == pytest.approx(2e5)


def test_zero_bias_needs_the_same_model():
    with pytest.raises(ValueError, match="res_high_po_0p35"):
        zero_bias_bodies(scaled_op(2e5), ["r.xdut.xwide.x0"], "r.xhead.x0",
                         poly_lengths([LENGTHS]))


def test_zero_bias_needs_a_reference_current():
    with pytest.raises(ValueError, match="no body resistance"):
        zero_bias_bodies(scaled_op(float("inf")), ["r.xdut.xtop.x0"],
                         "r.xhead.x0", poly_lengths([LENGTHS]))


def test_body_needs_its_operating_point(simulated):
    op = read_raw(simulated / "noise_op.raw")
    _, devices = noise_totals(read_raw(simulated / "noise_poly.raw"))
    del op["xp3.t2"]
    with pytest.raises(ValueError, match="xp3.t2"):
        poly_body_noise(devices, op, 100.0, skip=("r.xh",))


def test_head_must_be_positive(simulated):
    op = read_raw(simulated / "noise_op.raw")
    _, devices = noise_totals(read_raw(simulated / "noise_poly.raw"))
    with pytest.raises(ValueError, match="head"):
        poly_body_noise(devices, op, 0.0)


# ---------------------------------------------------------------- transistor names

def mos_vectors(first, second):
    mos = "m.xdut.xta.xm1.msky130_fd_pr__pfet_01v8"
    res = "r.xdut.xta.xr1.rend1"
    return {
        "v(inoise_total)": math.hypot(first, second),
        f"v(inoise_total.{mos})": first,
        f"v(inoise_total.{mos}.1overf)": 0.9 * first,
        f"v(inoise_total.{mos}.id)": 0.4 * first,
        f"v(inoise_total_{res})": second,
        f"v(inoise_total_{res}_thermal)": second,
        "v(onoise_total)": 1.0,
    }


@pytest.mark.parametrize("first, second", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_ranking_in_both_orders(tmp_path, first, second):
    path = write_raw(tmp_path / "totals.raw", mos_vectors(first, second))
    total, devices = noise_totals(read_raw(path))
    assert set(devices) == {"m.xdut.xta.xm1.msky130_fd_pr__pfet_01v8",
                            "r.xdut.xta.xr1.rend1"}
    ranked = contributions(total, devices)
    assert ranked[0].vrms == max(first, second)
    assert ranked[0].share_pct == pytest.approx(90.0)
    assert ranked[1].share_pct == pytest.approx(10.0)
    assert silent_poly(devices) == ["r.xdut.xta.xr1"]


def test_poly_with_body_is_not_silent():
    devices = {"r.x1.rend1": 1e-7, "r.x1.rend2": 1e-7, "r.x1.rbody": 1e-6,
               "r.x2.rend1": 1e-7, "r.x2.rend2": 1e-7}
    assert silent_poly(devices) == ["r.x2"]


def test_top_count():
    devices = {f"r{index}": float(index) for index in range(1, 9)}
    ranked = contributions(math.sqrt(sum(v ** 2 for v in devices.values())),
                           devices, 3)
    assert [item.device for item in ranked] == ["r8", "r7", "r6"]


# ---------------------------------------------------------------- damaged files

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_file(simulated, tmp_path):
    text = (simulated / "noise_totals.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:len(text) - 60])
    with pytest.raises(ValueError, match="truncated"):
        read_raw(path)


def test_cut_in_vector_list(simulated, tmp_path):
    text = (simulated / "noise_totals.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index("Values:") - 200])
    with pytest.raises(ValueError, match="vector list"):
        read_raw(path)


@pytest.mark.parametrize("token", ["abc", "nan", "1.0e-7x"])
def test_garbled_value(simulated, tmp_path, token):
    lines = (simulated / "noise_totals.raw").read_text().splitlines()
    index = lines.index("Values:") + 3
    lines[index] = f"\t{token}"
    path = tmp_path / "garbled.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("in_noise_uvrms = 120\n")
    with pytest.raises(ValueError, match="not an ngspice"):
        read_raw(path)


def test_binary_raw_file(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 1\n"
                     b"No. Points: 1\nVariables:\n\t0\tx\tvoltage\n"
                     b"Binary:\n\0\0\0\0\0\0\0\0")
    with pytest.raises(ValueError, match="binary"):
        read_raw(path)


def test_no_total(tmp_path):
    path = write_raw(tmp_path / "totals.raw", {"v(onoise_total)": 1e-6})
    with pytest.raises(ValueError, match="inoise_total"):
        noise_totals(read_raw(path))


def test_spectrum_is_not_a_total(tmp_path):
    path = tmp_path / "spectrum.raw"
    lines = ["Title: x", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 2", "No. Points: 2", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_total\tvoltage",
             "Values:", " 0\t1.0", "\t1e-6", " 1\t2.0", "\t2e-6"]
    path.write_text("\n".join(lines) + "\n")
    vectors = read_raw(path)
    assert np.array_equal(vectors["frequency"], [1.0, 2.0])
    with pytest.raises(ValueError, match="integrated"):
        noise_totals(vectors)

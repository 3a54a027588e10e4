"""Known-answer tests of benches/post/cycle.py on synthetic waveforms."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import cycle  # noqa: E402
from rawwriter import write_raw  # noqa: E402

STEP = 1e-9
T = np.arange(0.0, cycle.END + STEP / 2, STEP)
FALL = cycle.FALL


def rail(level, tau, ramp, t=T):
    """0 until 1 us, exponential rise to level with time constant tau, held, then a linear ramp
    from the level at the falling edge to 0 V over 'ramp' seconds."""
    v = np.where(t < 1e-6, 0.0, level * (1 - np.exp(-(t - 1e-6) / tau)))
    held = level * (1 - math.exp(-(FALL - 1e-6) / tau))
    down = np.clip(1 - (t - FALL) / ramp, 0.0, None) * held
    return np.where(t < FALL, v, down)


def clocks(bursts, t=T):
    """CKA and CKB (0 / 3.3 V): each burst of n passed decisions starts at a given time; each
    passed decision turns CKA over once (the loop's toggle flip-flop), 50 ns after the last, and
    CKB is its complement, so a burst of n decisions gives n transfers (rising edges of either)."""
    cka = np.zeros_like(t)
    toggles = sorted(start + k * 50e-9 for start, passed in bursts for k in range(passed))
    for when in toggles:
        cka = np.where(t >= when, 3.3 - cka, cka)
    return cka, 3.3 - cka


def columns(v1, v2, bursts1=((21.5e-6, 1),), bursts2=((21.5e-6, 1),)):
    cka1, ckb1 = clocks(bursts1)
    cka2, ckb2 = clocks(bursts2)
    return {"time": T, "v(vti1)": v1, "v(vti2)": v2, "v(xdut.tap2)": np.where(T < FALL, 0.0, 0.5),
            "v(xdut.cka1)": cka1, "v(xdut.cka1b)": ckb1, "v(xdut.cka2)": cka2, "v(xdut.cka2b)": ckb2}


def test_settle_of_an_exponential():
    # within 1 % after ln(100) = 4.605 time constants
    # (the rail is still 0.06 % short of 6 V in the window at 3 us; the band follows the mean)
    out = cycle.figures(columns(rail(6.0, 2e-6, 10e-6), -rail(6.0, 3e-6, 10e-6)))
    assert out["settle1_us"] == pytest.approx(4.605 * 2, abs=0.05)
    x = np.linspace(cycle.REG[0] * 1e6 - 1, cycle.REG[1] * 1e6 - 1, 601)
    mean = 6 * (1 - np.mean(np.exp(-x / 3)))
    expected = -3 * math.log((0.01 * mean + 6 - mean) / 6)
    assert out["settle2_us"] == pytest.approx(expected, abs=0.05)
    assert out["settle2_us"] > out["settle1_us"] * 1.4


def test_ramp_track_and_delta0_known_answers():
    v1 = rail(6.0, 1e-6, 10e-6)
    v2 = -rail(5.9, 1e-6, 10.5e-6)
    out = cycle.figures(columns(v1, v2))
    assert out["delta0_mv"] == pytest.approx(100.0, abs=0.5)
    # 50 mV is reached 10 us x (1 - 0.05 / 6) after the edge on VTI1
    assert out["ramp1_us"] == pytest.approx(10 * (1 - 0.05 / 6.0), abs=0.01)
    assert out["ramp2_us"] == pytest.approx(10.5 * (1 - 0.05 / 5.9), abs=0.01)
    assert out["ramp_us"] == pytest.approx(out["ramp2_us"])
    # |VTI1| - |VTI2| - 0.1 is largest at 10 us: 6 x 0 - 5.9 x (1 - 10 / 10.5) - 0.1 = -0.381 V
    assert out["track_dev"] == pytest.approx(1000 * (5.9 * (1 - 10 / 10.5) + 0.1), abs=0.5)
    assert out["tap2_min"] == pytest.approx(0.5)


def test_worst_of_two_in_both_orders():
    a = rail(6.0, 1e-6, 9e-6)
    b = rail(6.0, 1e-6, 12e-6)
    one = cycle.figures(columns(a, -b))
    two = cycle.figures(columns(b, -a))
    assert one["ramp_us"] == pytest.approx(two["ramp_us"])
    assert one["ramp_us"] == pytest.approx(12 * (1 - 0.05 / 6.0), abs=0.01)
    assert one["track_dev"] == pytest.approx(two["track_dev"])
    # the sign of delta0 follows which rail is larger
    up = cycle.figures(columns(rail(6.1, 1e-6, 10e-6), -rail(6.0, 1e-6, 10e-6)))
    down = cycle.figures(columns(rail(6.0, 1e-6, 10e-6), -rail(6.1, 1e-6, 10e-6)))
    assert up["delta0_mv"] == pytest.approx(100, abs=0.5)
    assert down["delta0_mv"] == pytest.approx(-100, abs=0.5)


def test_bursts_counted_per_rail_in_both_orders():
    v1, v2 = rail(6.0, 1e-6, 10e-6), -rail(6.0, 1e-6, 10e-6)
    out = cycle.figures(columns(v1, v2, bursts1=((21.5e-6, 1), (22.5e-6, 2)), bursts2=((21.5e-6, 1),)))
    assert (out["burst1_max"], out["burst2_max"]) == (2, 1)
    out = cycle.figures(columns(v1, v2, bursts1=((21.5e-6, 1),), bursts2=((21.5e-6, 3), (23e-6, 1))))
    assert (out["burst1_max"], out["burst2_max"]) == (1, 3)
    # decisions two clocks apart (100 ns) are separate bursts
    out = cycle.figures(columns(v1, v2, bursts1=((21.5e-6, 1), (21.6e-6, 1)), bursts2=((21.5e-6, 2),)))
    assert (out["burst1_max"], out["burst2_max"]) == (1, 2)


def test_no_ramp_to_zero_prints_no_track_dev():
    # the rails lose only 0.5 V by the end (no discharge): the ramp and tracking figures are absent
    slow = rail(6.0, 1e-6, 200e-6)
    out = cycle.figures(columns(slow, -slow * 0.98))
    assert math.isnan(out["ramp1_us"]) and math.isnan(out["track_dev"])


def test_ramp_outside_plan_prints_no_track_dev():
    out = cycle.figures(columns(rail(6.0, 1e-6, 4e-6), -rail(6.0, 1e-6, 4e-6)))
    assert out["ramp_us"] == pytest.approx(4 * (1 - 0.05 / 6), abs=0.01)
    assert math.isnan(out["track_dev"])


CELLS = """* one cell with a reservoir unit on each rail
.subckt res P N
xc P N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends res
"""
DECK = """* deck
.include cells.spice
xr1 vti1 0 res
xr2 0 vti2 res
"""


def write(folder, cols):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    write_raw(folder / "cycle.raw", {name: values[::10] for name, values in cols.items()})


def run_main(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "cycle.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write(tmp_path, columns(rail(6.0, 1e-6, 10e-6), -rail(6.0, 1e-6, 10e-6)))
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "track_dev = " in done.stdout and "settle1_us = " in done.stdout


def test_missing_file_fails(tmp_path):
    assert run_main(tmp_path).returncode == 1


def test_missing_column_fails(tmp_path):
    cols = columns(rail(6.0, 1e-6, 10e-6), -rail(6.0, 1e-6, 10e-6))
    del cols["v(xdut.tap2)"]
    write(tmp_path, cols)
    done = run_main(tmp_path)
    assert done.returncode == 1 and "tap2" in done.stderr


def test_garbled_line_fails(tmp_path):
    write(tmp_path, columns(rail(6.0, 1e-6, 10e-6), -rail(6.0, 1e-6, 10e-6)))
    with open(tmp_path / "cycle.raw", "ab") as handle:
        handle.write(b"nonsense")
    assert run_main(tmp_path).returncode == 1


def test_short_run_fails(tmp_path):
    cols = columns(rail(6.0, 1e-6, 10e-6), -rail(6.0, 1e-6, 10e-6))
    short = {name: values[T < cycle.END - 5e-6] for name, values in cols.items()}
    write(tmp_path, short)
    assert run_main(tmp_path).returncode == 1

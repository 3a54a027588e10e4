"""Known-answer tests of benches/post/settle.py on synthetic waveforms."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import cycle  # noqa: E402
import settle  # noqa: E402
from rawwriter import write_raw  # noqa: E402

STEP = 2e-9
T = np.arange(0.0, settle.DISABLE + STEP / 2, STEP)


def rail(level, tau, creep=0.0, tau_creep=20e-6, t=T):
    """0 until 1 us, then an exponential rise to 'level' with time constant tau, less a slow
    creep: the rail first settles 'creep' (a fraction) short and closes that gap with tau_creep."""
    after = np.clip(t - 1e-6, 0.0, None)
    v = level * (1 - np.exp(-after / tau)) * (1 - creep * np.exp(-after / tau_creep))
    return np.where(t < 1e-6, 0.0, v)


def cols(v1, v2):
    return {"time": T, "v(vti1)": v1, "v(vti2)": v2}


def test_settle_of_an_exponential_in_both_orders():
    # within 1 % of the final level after ln(100) = 4.605 time constants
    one = settle.figures(cols(rail(6.0, 2e-6), -rail(6.0, 3e-6)))
    assert one["settle1_us"] == pytest.approx(4.605 * 2, abs=0.02)
    assert one["settle2_us"] == pytest.approx(4.605 * 3, abs=0.02)
    two = settle.figures(cols(rail(6.0, 3e-6), -rail(6.0, 2e-6)))
    assert two["settle1_us"] == pytest.approx(one["settle2_us"])
    assert two["settle2_us"] == pytest.approx(one["settle1_us"])
    assert one["vti1_final"] == pytest.approx(6.0, abs=1e-6)
    assert one["vti2_final"] == pytest.approx(-6.0, abs=1e-6)


def test_a_creeping_rail_is_judged_against_its_final_level():
    # 2 % short after the fast rise, closing with 20 us: 6 - v = 0.12 exp(-t / 20 us), so the rail
    # is outside 1 % of its final level until t = -20 ln((6 - 0.99 final) / 0.12) = 11.74 us after
    # the enable. Against the cycle's window (its mean over 20 to 23 us, 5.9594 V) the same rail
    # reads settled at 6.16 us, where 0.12 exp(-t / 20 us) + 6 exp(-t / 1 us) = 6 - 0.99 x 5.9594.
    v = rail(6.0, 1e-6, creep=0.02)
    out = settle.figures(cols(v, -rail(6.0, 1e-6)))
    final = float(np.mean(v[(T >= 57e-6) & (T <= 60e-6)]))
    expected = -20 * math.log((6.0 - 0.99 * final) / 0.12)
    assert expected == pytest.approx(11.74, abs=0.01)
    assert out["settle1_us"] == pytest.approx(expected, abs=0.02)
    assert cycle.settle_us(T, v) == pytest.approx(6.16, abs=0.02)
    assert out["settle2_us"] == pytest.approx(4.605, abs=0.02)


def run_main(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "settle.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write_raw(tmp_path / "settle.raw", cols(rail(6.0, 2e-6), -rail(6.0, 2e-6)))
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "settle1_us = 9.2" in done.stdout and "vti2_final = -6" in done.stdout


def test_missing_file_fails(tmp_path):
    assert run_main(tmp_path).returncode == 1


def test_missing_column_fails(tmp_path):
    c = cols(rail(6.0, 2e-6), -rail(6.0, 2e-6))
    del c["v(vti2)"]
    write_raw(tmp_path / "settle.raw", c)
    done = run_main(tmp_path)
    assert done.returncode == 1 and "vti2" in done.stderr


def test_garbled_file_fails(tmp_path):
    write_raw(tmp_path / "settle.raw", cols(rail(6.0, 2e-6), -rail(6.0, 2e-6)))
    with open(tmp_path / "settle.raw", "ab") as handle:
        handle.write(b"nonsense")
    assert run_main(tmp_path).returncode == 1


def test_short_run_fails(tmp_path):
    c = cols(rail(6.0, 2e-6), -rail(6.0, 2e-6))
    write_raw(tmp_path / "settle.raw", {name: values[T < 50e-6] for name, values in c.items()})
    assert run_main(tmp_path).returncode == 1


def test_rail_with_no_level_fails(tmp_path):
    write_raw(tmp_path / "settle.raw", cols(rail(6.0, 2e-6), 0 * T))
    assert run_main(tmp_path).returncode == 1

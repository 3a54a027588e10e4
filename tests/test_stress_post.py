"""Known-answer tests of benches/post/stress.py on a small synthetic circuit and raw file."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import stress  # noqa: E402
from rawwriter import write_raw  # noqa: E402

CELLS = """* The cells of a test bench
.subckt blk A B VDD VSS
xm1 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.2 as=1.2
xm2 B G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xm3 G A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xd1 VSS A sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=12
cw G VSS 2f
.ends blk
"""
DECK = """* a test deck
.include cells.spice
.subckt top P Q VDD
xb P Q VDD 0 blk
.ends top
xdut p q vdd top
.control
tran 1n 10n
.endc
"""


def base():
    # A = xdut.p, B = xdut.q, G = xdut.xb.g, VDD = vdd
    return {"time": np.linspace(0, 4e-9, 5), "v(p)": [0, 1, 7.0, 2, 0], "v(q)": [0, 0, 1.0, 0, 0],
            "v(xdut.xb.g)": [0, 0.5, 1.5, 0.2, 0], "v(vdd)": 3.3}


def figures(tmp_path, columns):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    write_raw(tmp_path / "b.raw", columns)
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "stress.py"), "b"],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    if done.returncode:
        return done.returncode, done.stderr
    return 0, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.split("\n") if " = " in line}


def test_known_answers(tmp_path):
    code, out = figures(tmp_path, base())
    assert code == 0, out
    # xm1: d = 7, g = 1.5, s = b = 0: Vgs 1.5, Vgd 5.5, Vds 7; xm2 (p): source 3.3 (the higher
    # terminal), gate 0 at the start: Vgs 3.3
    assert out["vgs_thick_max"] == pytest.approx(3.3)
    assert out["vgd_thick_max"] == pytest.approx(5.5)
    assert out["vds_thick_max"] == pytest.approx(7.0)
    # xm3 thin: d = G (1.5), g = A (7.0): 7 V between its terminals
    assert out["vthin_max"] == pytest.approx(7.0)
    # MIM between A and B: 7 - 1 = 6 V
    assert out["vmim_max"] == pytest.approx(6.0)
    # pw2dn diode (anode VSS = 0, cathode A >= 0) never forward; pfet xm2 body 3.3 over d = 1: reverse
    assert out["vfwd_max"] == pytest.approx(0.0)


def test_forward_bias_and_sign(tmp_path):
    cols = base()
    cols["v(p)"] = [0, -0.4, 7.0, 2, 0]       # nfet drain and well-diode cathode below the body
    code, out = figures(tmp_path, cols)
    assert out["vfwd_max"] == pytest.approx(0.4)
    cols = base()
    cols["v(q)"] = [0, 3.9, 1.0, 0, 0]        # pfet drain 0.6 V above its n-well
    code, out = figures(tmp_path, cols)
    assert out["vfwd_max"] == pytest.approx(0.6)


def test_source_is_the_lower_terminal_of_an_nmos(tmp_path):
    # xm1 with its drain below its source: p = -0.2 (the lower terminal acts as source), g = 3
    cols = base()
    cols["v(p)"] = [0, 0, -0.2, 0, 0]
    cols["v(xdut.xb.g)"] = [0, 0, 3.0, 0, 0]
    cols["v(vdd)"] = 1.0
    _, out = figures(tmp_path, cols)
    assert out["vgs_thick_max"] == pytest.approx(3.2)
    assert out["vgd_thick_max"] == pytest.approx(3.0)


def test_worst_of_two_in_both_orders(tmp_path):
    cols = base()
    cols["v(p)"], cols["v(q)"] = [0, 0, 3.0, 0, 0], [0, 0, -2.5, 0, 0]
    _, one = figures(tmp_path, cols)
    cols["v(p)"], cols["v(q)"] = [0, 0, 2.5, 0, 0], [0, 0, -3.0, 0, 0]
    _, two = figures(tmp_path, cols)
    assert one["vmim_max"] == pytest.approx(5.5) and two["vmim_max"] == pytest.approx(5.5)


def test_unsaved_node_fails(tmp_path):
    cols = base()
    del cols["v(xdut.xb.g)"]
    code, err = figures(tmp_path, cols)
    assert code == 1 and "xdut.xb.g" in err


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "b.raw").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 20)
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "stress.py"), "b"],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1


def test_missing_raw_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post", "stress.py"), "b"],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1


def test_missing_subcircuit_fails():
    subckts, top = stress.read_netlist(CELLS.replace("blk", "other", 1), DECK)
    with pytest.raises(stress.BadInput):
        stress.devices(subckts, top, {"blk", "other"})

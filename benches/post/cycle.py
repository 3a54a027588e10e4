"""Figures of the cycle bench that ngspice's .meas can't give, from the run's cycle.raw.

cycle.raw is written by benches/cycle.sp: the rails, TAP2, the pump clocks, at full resolution.
The enables rise at 1 us; the regulation window is 21 to 24 us; both enables fall at 24 us; the
ramp window is 24 to 40 us.
Printed, one 'name = number' a line:

  settle1_us, settle2_us  last time before the falling edge that the rail is outside +-1% of its
                          regulation-window mean, counted from the enable edge
  delta0_mv               |VTI1| - |VTI2| at the falling edge
  ramp1_us, ramp2_us      from the falling edge to the time after which the rail stays within
                          50 mV of 0 V; ramp_us is the larger
  track_dev               largest departure of |VTI1| - |VTI2| from delta0 in the ramp window, mV;
                          printed only when both rails reach 0 V (within 50 mV, and stay) with each
                          ramp time inside the planned 7 to 14 us: through no such ramp, the
                          tracking figure means nothing
  tap2_min                lowest TAP2 in the ramp window, V
  burst1_max, burst2_max  most pump transfers in one burst in the regulation window: the loop
                          toggles CKA once for each passed clock, and the pump takes its plates
                          from CKA and its complement, so a transfer is a rising edge of either;
                          transfers closer than 75 ns (one and a half clocks) belong to one burst

Any missing column, unparsed line or empty window is an error (exit 1), never a zero.
"""
import math
import os
import sys

import numpy as np

from rawfile import BadInput, read_raw

EN_RISE = 1e-6
REG = (21e-6, 24e-6)
FALL = 24e-6
END = 40e-6
ZERO_BAND = 0.05
RAMP_PLAN = (7.0, 14.0)
BURST_GAP = 75e-9

NEEDED = ["v(vti1)", "v(vti2)", "v(xdut.tap2)", "v(xdut.cka1)", "v(xdut.cka1b)",
          "v(xdut.cka2)", "v(xdut.cka2b)"]


def window(t, lo, hi):
    mask = (t >= lo) & (t <= hi)
    if mask.sum() < 2:
        raise BadInput(f"no samples between {lo * 1e6:g} and {hi * 1e6:g} us")
    return mask


def at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise BadInput(f"{when * 1e6:g} us is outside the run")
    return float(np.interp(when, t, v))


def settle_us(t, v, final=REG, rise=EN_RISE, fall=FALL):
    """Last time in [rise, fall) that v is outside +-1% of its mean over the window 'final',
    counted from rise (the cycle's enable edge, disable edge and regulation window by default)."""
    mean = float(np.mean(v[window(t, *final)]))
    if abs(mean) < 1e-3:
        raise BadInput("the rail has no level in the regulation window")
    span = (t >= rise) & (t < fall)
    outside = span & (np.abs(v - mean) > 0.01 * abs(mean))
    if not outside.any():
        return 0.0
    return (t[np.nonzero(outside)[0][-1]] - rise) * 1e6


def ramp_us(t, v):
    """From FALL to the time after which |v| stays within ZERO_BAND up to the end; nan if never."""
    span = window(t, FALL, END)
    tt, vv = t[span], v[span]
    if abs(vv[-1]) >= ZERO_BAND:
        return math.nan
    outside = np.nonzero(np.abs(vv) >= ZERO_BAND)[0]
    last = tt[outside[-1] + 1] if len(outside) else tt[0]
    return (last - FALL) * 1e6


def track(t, v1, v2):
    """(delta0 in mV, largest departure of |v1|-|v2| from it in the ramp window, mV)."""
    diff = np.abs(v1) - np.abs(v2)
    d0 = at(t, diff, FALL)
    span = window(t, FALL, END)
    return d0 * 1e3, float(np.max(np.abs(diff[span] - d0))) * 1e3


def rising(t, v):
    """Times at which v rises through half of its swing."""
    level = 0.5 * (float(np.max(v)) + float(np.min(v)))
    if np.max(v) - np.min(v) < 0.5:
        return np.array([])
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[up] + (level - v[up]) / (v[up + 1] - v[up]) * (t[up + 1] - t[up])


def burst_max(t, cka, ckb):
    """Most transfers (rising edges of either clock) in one burst within the regulation window."""
    span = window(t, *REG)
    edges = np.sort(np.concatenate([rising(t[span], cka[span]), rising(t[span], ckb[span])]))
    if len(edges) == 0:
        return 0
    gaps = np.diff(edges) > BURST_GAP
    sizes = np.diff(np.concatenate([[0], np.nonzero(gaps)[0] + 1, [len(edges)]]))
    return int(sizes.max())


def figures(cols):
    missing = [name for name in NEEDED if name not in cols]
    if missing:
        raise BadInput(f"cycle.raw lacks {', '.join(missing)}")
    t, v1, v2 = cols["time"], cols["v(vti1)"], cols["v(vti2)"]
    if t[-1] < END * 0.999:
        raise BadInput(f"the run ends at {t[-1] * 1e6:g} us, before {END * 1e6:g} us")
    out = {"settle1_us": settle_us(t, v1), "settle2_us": settle_us(t, v2)}
    d0, dev = track(t, v1, v2)
    r1, r2 = ramp_us(t, v1), ramp_us(t, v2)
    out |= {"delta0_mv": d0, "ramp1_us": r1, "ramp2_us": r2, "ramp_us": max(r1, r2)}
    ok = all(RAMP_PLAN[0] <= r <= RAMP_PLAN[1] for r in (r1, r2))
    out["track_dev"] = dev if ok else math.nan
    out["tap2_min"] = float(np.min(cols["v(xdut.tap2)"][window(t, FALL, END)]))
    out["burst1_max"] = burst_max(t, cols["v(xdut.cka1)"], cols["v(xdut.cka1b)"])
    out["burst2_max"] = burst_max(t, cols["v(xdut.cka2)"], cols["v(xdut.cka2b)"])
    return out


def main(folder):
    try:
        values = figures(read_raw(os.path.join(folder, "cycle.raw")))
    except BadInput as error:
        print(f"cycle.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if math.isnan(value):
            print(f"cycle.py: {name} not printed: "
                  + ("a rail did not reach 0 V within 50 mV" if name.startswith("ramp") else
                     f"a ramp time is outside {RAMP_PLAN[0]:g} to {RAMP_PLAN[1]:g} us or a rail did not reach 0 V"),
                  file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))

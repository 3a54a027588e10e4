"""Figures of the settle bench, from the run's settle.raw (written by benches/settle.sp).

The enables rise at 1 us and stay high to the end of the run at 60 us, where a disable would
come. Each rail's final level is its mean over the last 3 us before that (57 to 60 us).
Printed, one 'name = number' a line:

  settle1_us, settle2_us  last time before 60 us that the rail is outside +-1% of its final
                          level, counted from the enable edge (the cycle bench's measure, with
                          the final level read 56 us after the enable instead of 20 us)
  vti1_final, vti2_final  the final levels, V

Any missing column, a run that ends early or an empty window is an error (exit 1), never a zero.
"""
import os
import sys

import numpy as np

from cycle import settle_us, window
from rawfile import BadInput, print_figures

EN_RISE = 1e-6
DISABLE = 60e-6
FINAL = (DISABLE - 3e-6, DISABLE)

NEEDED = ["v(vti1)", "v(vti2)"]


def figures(cols):
    missing = [name for name in NEEDED if name not in cols]
    if missing:
        raise BadInput(f"settle.raw lacks {', '.join(missing)}")
    t = cols["time"]
    if t[-1] < DISABLE * 0.9999:
        raise BadInput(f"the run ends at {t[-1] * 1e6:g} us, before {DISABLE * 1e6:g} us")
    out = {}
    for k, name in ((1, "v(vti1)"), (2, "v(vti2)")):
        v = cols[name]
        out[f"settle{k}_us"] = settle_us(t, v, final=FINAL, rise=EN_RISE, fall=DISABLE)
        out[f"vti{k}_final"] = float(np.mean(v[window(t, *FINAL)]))
    return out


def main(folder):
    return print_figures("settle.py", folder, "settle.raw", figures)


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))

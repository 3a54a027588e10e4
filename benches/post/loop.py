"""Figures of the one-rail loop benches (benches/loop_p.sp, benches/loop_n.sp) from loop.raw.

The benches share the cycle bench's timing (enable at 1 us, regulation window 21 to 24 us), so the
figures are cycle.py's own functions on one rail:

  settle_us   last time before 24 us that the rail is outside +-1% of its 21-24 us mean, from
              the enable edge
  burst_max   most pump transfers in one burst in the 21-24 us window (a transfer is a rising
              edge of the pump clock or of its complement)

Any missing column, unparsed line or empty window is an error (exit 1), never a zero.
"""
import os
import sys

from cycle import burst_max, settle_us
from rawfile import BadInput, print_figures

NEEDED = ["v(vti)", "v(cka)", "v(ckab)"]


def figures(cols):
    missing = [name for name in NEEDED if name not in cols]
    if missing:
        raise BadInput(f"loop.raw lacks {', '.join(missing)}")
    t = cols["time"]
    if t[-1] < 24e-6 * 0.999:
        raise BadInput(f"the run ends at {t[-1] * 1e6:g} us, before 24 us")
    return {"settle_us": settle_us(t, cols["v(vti)"]),
            "burst_max": burst_max(t, cols["v(cka)"], cols["v(ckab)"])}


def main(folder):
    return print_figures("loop.py", folder, "loop.raw", figures)


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))

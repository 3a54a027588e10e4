"""Writes small ngspice binary raw files for the measurement code's tests."""
import numpy as np


def write_raw(path, columns, points=None):
    """columns: {vector name: array or scalar}; the first must be time."""
    names = list(columns)
    points = points or len(np.atleast_1d(columns[names[0]]))
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.column_stack([np.broadcast_to(np.asarray(columns[n], dtype=float), (points,)) for n in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(head) + "\nBinary:\n").encode())
        handle.write(data.astype("<f8").tobytes())

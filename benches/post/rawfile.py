"""Reading ngspice's binary raw files (the benches `write` them in their run folders)."""
import os
import sys

import numpy as np


class BadInput(Exception):
    """A file that is missing, garbled or lacks what a figure needs: the figure can't be made."""


def read_raw(path):
    """{vector name in lower case: array} from an ngspice binary raw file of real data."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise BadInput(f"{path} is not a binary raw file")
    head = blob[:mark].decode(errors="replace").split("\n")
    try:
        count = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        start = head.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise BadInput(f"{path}: the header has no variable or point count") from None
    if "complex" in next((l for l in head if l.startswith("Flags:")), ""):
        raise BadInput(f"{path} holds complex data")
    try:
        names = [head[start + i].split()[1].lower() for i in range(count)]
    except IndexError:
        raise BadInput(f"{path}: the header names fewer than {count} variables") from None
    if names[0] != "time":
        raise BadInput(f"{path}: the first variable is not time")
    data = np.frombuffer(blob[mark + 8:], dtype="<f8")
    if data.size != count * points or points < 2:
        raise BadInput(f"{path}: {data.size} numbers for {count} variables x {points} points")
    data = data.reshape(points, count)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BadInput(f"{path}: time does not rise")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def print_figures(script, folder, raw, figures):
    """Prints figures(columns of folder/raw) as 'name = number' lines and returns 0; on a file that
    can't be read or lacks what a figure needs, says why on stderr and returns 1."""
    try:
        values = figures(read_raw(os.path.join(folder, raw)))
    except BadInput as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0

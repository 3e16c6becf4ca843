# ---------------------------------------------------------------------------
# rawfile.py  ASCII raw file reader and crossing search
# ---------------------------------------------------------------------------

import numpy as np


def read(path):
    """Vectors of a real ASCII raw file, by name."""
    lines = open(path).read().splitlines()
    count = points = None
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for offset in range(count or 0):
                fields = lines[index + 1 + offset].split() if index + 1 + offset < len(lines) else []
                if len(fields) < 3 or not fields[0].isdigit():
                    raise ValueError(f"{path}: variable {offset} not understood")
                names.append(fields[1])
            index += count or 0
        elif line.startswith("Values:"):
            index += 1
            break
        index += 1
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: header not understood")

    values = []
    for line in lines[index:]:
        fields = line.split()
        if fields:
            values.append(float(fields[-1]))
    if len(values) != count * points:
        raise ValueError(f"{path}: {len(values)} values, expected {count * points}")
    table = np.array(values).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` that signal crosses level in the given direction, or None."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        a, b = signal[k - 1], signal[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1])
    return None


def at(time, signal, instant):
    return float(np.interp(instant, time, signal))

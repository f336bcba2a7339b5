"""Waveforms written by ngspice's wrdata."""

import math
import os
from pathlib import Path


class WaveformError(Exception):
    pass


def read_waveform(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path} has no header line of vector names")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: expected {len(names)} values, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def crossings(time, values, threshold, rising):
    """Interpolated times where values cross threshold in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        crossed = before < threshold <= after if rising else before > threshold >= after
        if crossed:
            share = (threshold - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation; time is sorted."""
    low, high = 0, len(time) - 1
    if when <= time[0]:
        return values[0]
    if when >= time[high]:
        return values[high]
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def run_file(given, name):
    """The file given, or name in the sign-off run folder $SIGNOFF_DIR."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set and no --waveform given")
    return Path(folder) / name

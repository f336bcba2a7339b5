"""Lock time, phase error and overshoot of the delay-locked loop."""

import argparse
from pathlib import Path
from bisect import bisect_right
import statistics
import sys

from ulurx.waveform import WaveformError, crossings, read_waveform, run_file

WAVEFORM = "dll.txt"
PLAN = "dll_run.txt"
SUPPLY = "v(vdd)"
RESET = "v(rst)"
CLOCK = "v(ck_rx)"
RUN = "v(xdll.run)"
CELLS = 15
INPUT = "v(xdll.rep0)"
REPLICA = tuple(f"v(xdll.rep{cell})" for cell in range(1, CELLS + 1))
COLUMNS = (SUPPLY, RESET, CLOCK, RUN, INPUT) + REPLICA
BAND_PS = 10.0
SETTLED_CYCLES = 16
GAP_PERIODS = 1.5


def log(message):
    print(f"dll: {message}", file=sys.stderr, flush=True)


def replica_delay(launch, cell_rises):
    """Sum of the cell delays of the edge launched at launch, or None if it never leaves."""
    when = launch
    for rises in cell_rises:
        index = bisect_right(rises, when)
        if index == len(rises):
            return None
        when = rises[index]
    return when - launch


def segments(clock_rises, start, period):
    """Clock rises from start on, split wherever the clock stopped for a while."""
    kept = [when for when in clock_rises if when >= start]
    groups = []
    for when in kept:
        if groups and when - groups[-1][-1] < GAP_PERIODS * period:
            groups[-1].append(when)
        else:
            groups.append([when])
    return groups


def settle(samples, released):
    """(settled mean, index of lock or None, overshoot) of (time, error) samples in ps.

    The settled mean is that of the last SETTLED_CYCLES samples. The lock is the first
    sample from which every later one stays within BAND_PS of it, with at least
    SETTLED_CYCLES of them. The overshoot is the largest excursion past the mean, on the
    far side from the first sample after the loop's release, after its first crossing.
    """
    errors = [error for _, error in samples]
    mean = statistics.fmean(errors[-SETTLED_CYCLES:])
    first = len(errors)
    while first > 0 and abs(errors[first - 1] - mean) <= BAND_PS:
        first -= 1
    lock = first if len(errors) - first >= SETTLED_CYCLES else None

    # Take the step response from the release of the start-up state
    step = [error for when, error in samples if when >= released] or errors
    side = 1.0 if step[0] >= mean else -1.0
    crossed = next((index for index, error in enumerate(step) if side * (error - mean) <= 0), None)
    overshoot = 0.0
    if crossed is not None:
        overshoot = max(max(0.0, -side * (error - mean)) for error in step[crossed:])
    return mean, lock, overshoot


def planned_length(path):
    """Run length in ns that the deck planned, from the file it writes beside its waveform."""
    plan = Path(path).with_name(PLAN)
    try:
        words = plan.read_text().split()
    except OSError as error:
        raise WaveformError(f"cannot read {plan}: {error}") from None
    if len(words) != 3 or words[:2] != ["run_ns", "="]:
        raise WaveformError(f"{plan} does not read 'run_ns = NUMBER'")
    try:
        return float(words[2])
    except ValueError:
        raise WaveformError(f"{plan} does not read 'run_ns = NUMBER'") from None


def cycle_errors(path):
    """Clock segments of one run, each (start, release, [(time, error_ps)]), and the period."""
    columns = read_waveform(path, COLUMNS)
    time = columns["time"]
    log(f"read {len(time)} points from {path}")
    supply = columns[SUPPLY]
    half = 0.5 * statistics.fmean(supply)

    # Find rst falling and the clock's edges
    released = crossings(time, columns[RESET], half, rising=False)
    if not released:
        raise WaveformError("rst never falls")
    release = released[0]
    clock_rises = crossings(time, columns[CLOCK], half, rising=True)
    if len(clock_rises) < 3:
        raise WaveformError("ck_rx has fewer than three rising edges")
    period = statistics.median(later - earlier for earlier, later in zip(clock_rises, clock_rises[1:]))
    run_rises = crossings(time, columns[RUN], half, rising=True)
    input_rises = crossings(time, columns[INPUT], half, rising=True)
    cell_rises = [crossings(time, columns[name], half, rising=True) for name in REPLICA]
    log(f"rst falls at {release * 1e9:.3f} ns, clock period {period * 1e12:.1f} ps")

    # Follow each edge through the replica, segment by segment
    groups = segments(clock_rises, release, period)
    found = []
    for number, group in enumerate(groups, start=1):
        start = release if number == 1 else group[0]
        samples = []
        for launch in group:
            index = bisect_right(input_rises, launch)
            if index == len(input_rises):
                break
            launch = input_rises[index]
            delay = replica_delay(launch, cell_rises)
            if delay is None:
                break
            samples.append((launch + delay, 1e12 * (delay - period)))
        if not samples:
            raise WaveformError(f"no edge left the replica in clock segment {number}")
        stop = group[-1] + period
        releases = [when for when in run_rises if start <= when <= stop]
        found.append((start, releases[-1] if releases else start, samples))
    return found, period


def evaluate(path):
    run_ns = planned_length(path)
    log(f"run planned for {run_ns:g} ns")
    found, _ = cycle_errors(path)
    results = []
    for number, (start, released, samples) in enumerate(found, start=1):
        mean, lock, overshoot = settle(samples, released)
        lock_ns = None if lock is None else 1e9 * (samples[lock][0] - start)
        shown = "never" if lock_ns is None else f"{lock_ns:.2f} ns"
        log(f"segment {number} from {start * 1e9:.2f} ns: {len(samples)} cycles, "
            f"settled at {mean:+.2f} ps, lock {shown}, overshoot {overshoot:.2f} ps")
        results.append((mean, lock_ns, overshoot))

    # A run that ended before the clock came back never showed the relock
    relocked = len(results) >= 2 and all(lock_ns is not None for _, lock_ns, _ in results)
    if len(results) < 2:
        log("the clock never came back after its gap")
    lock_ns = max(lock_ns for _, lock_ns, _ in results) if relocked else run_ns
    return {
        "lock_ns": lock_ns,
        "phase_error_ps": results[-1][0],
        "overshoot_ps": max(overshoot for _, _, overshoot in results),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock figures from a dll bench run.")
    parser.add_argument("--waveform", help=f"wrdata file (default: $SIGNOFF_DIR/{WAVEFORM})")
    args = parser.parse_args(argv)

    try:
        result = evaluate(run_file(args.waveform, WAVEFORM))
    except WaveformError as error:
        print(f"dll: {error}", file=sys.stderr)
        return 1
    for name in ("lock_ns", "phase_error_ps", "overshoot_ps"):
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Delay per code of the delay line."""

import argparse
import math
from pathlib import Path
import sys

from ulurx.waveform import WaveformError, crossings, read_waveform, run_file, value_at

WAVEFORM = "delay.txt"
LOCK = "delay_lock.txt"
CLOCK = "v(ckp)"
OUTPUT = "v(ck_dl)"
SUPPLY = "v(vdd)"
REGISTER = tuple(f"v(xdl.reg{bit})" for bit in range(4))
TAIL = "v(xsmp.clk1)"
COLUMNS = (CLOCK, OUTPUT, SUPPLY) + REGISTER + (TAIL,)
CODES = range(16)
CLOCK_MIDDLE = 0.2


def gray(code):
    return code ^ (code >> 1)


def log(message):
    print(f"delay: {message}", file=sys.stderr, flush=True)


def high_phases(rises, falls):
    """(rise, fall) of every high phase whose both edges were seen."""
    edges = sorted([(when, True) for when in rises] + [(when, False) for when in falls])
    return [(first[0], second[0]) for first, second in zip(edges, edges[1:])
            if first[1] and not second[1]]


def held_values(time, bits, threshold):
    """(start, stop, value) of each stretch over which the register bits do not change."""
    changes = sorted(when for values in bits for rising in (True, False)
                     for when in crossings(time, values, threshold, rising))
    bounds = [time[0]] + changes + [time[-1]]
    stretches = []
    for start, stop in zip(bounds, bounds[1:]):
        if stop <= start:
            continue
        middle = 0.5 * (start + stop)
        value = sum(1 << bit for bit, values in enumerate(bits)
                    if value_at(time, values, middle) > threshold)
        stretches.append((start, stop, value))
    return stretches


def read_lock(path):
    """Lock wait of the run in seconds, from the line that the deck writes."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no lock wait file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    fields = lines[0].replace("=", " ").split() if len(lines) == 1 else []
    if len(fields) != 2 or fields[0] != "lock_s":
        raise WaveformError(f"{path} does not hold exactly one line 'lock_s = seconds'")
    try:
        value = float(fields[1])
    except ValueError:
        raise WaveformError(f"{path}: unreadable lock wait {fields[1]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise WaveformError(f"{path}: lock wait {value} is not a time")
    return value


def measured_phases(phases, stretches, lock=float("-inf")):
    """Last whole high phase at each code, searched in code order.

    A code is looked for only after the stretch of the code before it, so that a value
    caught during a code change cannot stand in for an earlier code. No phase that rises
    before the lock wait is measured.
    """
    chosen = []
    after = float("-inf")
    for code in CODES:
        found = None
        for start, stop, value in stretches:
            if start < after or value != gray(code):
                continue
            inside = [phase for phase in phases
                      if start <= phase[0] and phase[1] <= stop and phase[0] >= lock]
            if inside:
                found = inside[-1]
                after = stop
                break
        if found is None:
            raise WaveformError(
                f"the select register never holds code {code} (Gray {gray(code):04b}) "
                "over a whole high phase of ck_dl after the lock wait")
        chosen.append(found)
    return chosen


def paired_delay(edge, clock_edges, previous, period):
    """Delay of a ck_dl edge from the ckp edge that keeps it nearest the previous delay."""
    expected = edge - previous
    source = min(clock_edges, key=lambda when: abs(when - expected))
    if abs(source - expected) >= 0.5 * period:
        raise WaveformError(f"no ckp edge within half a period of {expected * 1e9:.3f} ns")
    delay = edge - source
    if delay <= 0:
        raise WaveformError(f"ck_dl edge at {edge * 1e9:.3f} ns comes before its ckp edge")
    return delay


def followed_delay(edges, clock_edges, until, period):
    """Delay of the last edge before until, followed edge by edge from the first.

    The first edge answers the first clock edge, and the delay moves by less than half a
    period from one edge to the next while the loop locks.
    """
    delay = edges[0] - clock_edges[0]
    if not 0 < delay < period:
        raise WaveformError("the first ck_dl edges do not follow the first ckp edges within a period")
    for edge in edges[1:]:
        if edge >= until:
            break
        delay = paired_delay(edge, clock_edges, delay, period)
    return delay


def turn_on(time, tail, rise, period, threshold):
    """First fall of the q1 flip-flop's local clock within half a period after a ck_dl rise."""
    falls = [when for when in crossings(time, tail, threshold, rising=False)
             if rise < when < rise + 0.5 * period]
    if not falls:
        raise WaveformError(f"the q1 tail does not turn on within half a period of {rise * 1e9:.3f} ns")
    return falls[0]


def evaluate(path, lock_path=None):
    path = Path(path)
    columns = read_waveform(path, COLUMNS)
    time = columns["time"]
    log(f"read {len(time)} points from {path}")
    lock = read_lock(lock_path if lock_path else path.with_name(LOCK))
    log(f"lock wait {lock * 1e9:.2f} ns")
    supply = columns[SUPPLY]
    half = 0.5 * sum(supply) / len(supply)

    # Find the edges
    clock_rises = crossings(time, columns[CLOCK], CLOCK_MIDDLE, rising=True)
    clock_falls = crossings(time, columns[CLOCK], CLOCK_MIDDLE, rising=False)
    rises = crossings(time, columns[OUTPUT], half, rising=True)
    falls = crossings(time, columns[OUTPUT], half, rising=False)
    if len(clock_rises) < 2 or len(clock_falls) < 2:
        raise WaveformError("ckp has fewer than two rising and two falling edges")
    if not rises or not falls:
        raise WaveformError("ck_dl has no rising or no falling edge")
    period = (clock_rises[-1] - clock_rises[0]) / (len(clock_rises) - 1)

    # Pick the phase of each code after the lock wait
    phases = high_phases(rises, falls)
    stretches = held_values(time, [columns[name] for name in REGISTER], half)
    chosen = measured_phases(phases, stretches, lock)

    # Follow the delay through the lock wait
    # Code 0 is held from time zero, so the first ck_dl edges answer the first ckp edges.
    rise_delay = followed_delay(rises, clock_rises, chosen[0][0], period)
    fall_delay = followed_delay(falls, clock_falls, chosen[0][1], period)

    # Follow the delay from code to code
    delays, instants, duty_errors = [], [], []
    for code, (rise, fall) in zip(CODES, chosen):
        rise_delay = paired_delay(rise, clock_rises, rise_delay, period)
        fall_delay = paired_delay(fall, clock_falls, fall_delay, period)
        delays.append(0.5e12 * (rise_delay + fall_delay))
        instants.append(1e12 * (rise_delay + turn_on(time, columns[TAIL], rise, period, half) - rise))
        duty_errors.append(1e12 * abs(fall - rise - 0.5 * period))
        log(f"code {code}: phase {rise * 1e9:.3f} to {fall * 1e9:.3f} ns, "
            f"rise {rise_delay * 1e12:.1f} ps, fall {fall_delay * 1e12:.1f} ps, "
            f"q1 tail {instants[-1]:.1f} ps")

    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return {
        "delays": delays,
        "instants": instants,
        "min_step_ps": min(steps),
        "max_step_ps": max(steps),
        "mean_step_ps": (delays[-1] - delays[0]) / (len(delays) - 1),
        "span_ps": delays[-1] - delays[0],
        "duty_error_ps": max(duty_errors),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay per code from a delay bench run.")
    parser.add_argument("--waveform", help=f"wrdata file (default: $SIGNOFF_DIR/{WAVEFORM})")
    parser.add_argument("--lock", help=f"lock wait file (default: {LOCK} beside the waveform)")
    args = parser.parse_args(argv)

    try:
        result = evaluate(run_file(args.waveform, WAVEFORM), args.lock)
    except WaveformError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    for code, delay in zip(CODES, result["delays"]):
        print(f"delay_code_{code}_ps = {delay:.2f}")
    for code, instant in zip(CODES, result["instants"]):
        print(f"instant_code_{code}_ps = {instant:.2f}")
    for name in ("min_step_ps", "max_step_ps", "mean_step_ps", "span_ps", "duty_error_ps"):
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bit errors, power and sampling margin of a receive run."""

import argparse
import math
from pathlib import Path
import re
import sys

from ulurx.stimulus import EDGE_PS, SKEW_PS, STREAMS, prbs7, unit_interval_ps
from ulurx.waveform import WaveformError, crossings, read_waveform, run_file, value_at

WAVEFORM = "receive.txt"
SETTINGS = "receive_interval.txt"
COLUMNS = ("v(ckout)", "v(lq1)", "v(lq2)", "v(vdd)", "i(vdd)")
CLOCK = ("v(ckp)", "v(ckn)")
TAILS = ("v(xdut.xsampler.clk1)", "v(xdut.xsampler.clk2)")
DATA = ("v(din)", "v(xdut.vref)")
LATENCIES = range(0, 8)
SAMPLE_LEAD_PS = 100.0

# Fewer instants than this after start-up leave the margin unmeasured
LEAST_INSTANTS = 16

# A forwarded clock edge this close to the middle of a bit has no nearest data edge
CLOCK_EDGE_GUARD_PS = 20.0


def log(message):
    print(f"receive: {message}", file=sys.stderr, flush=True)


def received_bits(columns, skip_ps):
    """Interleaved (bit index guess, value) pairs from the load flip-flops.

    lq1 takes q1 on ckout's falling edge and lq2 takes q2 on its rising edge. Just before
    rising edge n, lq1 holds the bit that q1 sampled at rising edge n-1, and just before the
    following falling edge lq2 holds the bit that q2 sampled half a period after that.
    """
    time = columns["time"]
    supply = columns["v(vdd)"]
    threshold = 0.5 * sum(supply) / len(supply)
    ckout = columns["v(ckout)"]
    rises = crossings(time, ckout, threshold, rising=True)
    falls = crossings(time, ckout, threshold, rising=False)
    if len(rises) < 3:
        raise WaveformError("ckout has fewer than three rising edges")
    pairs = []
    for previous, rise in zip(rises, rises[1:]):
        if previous < skip_ps * 1e-12:
            continue
        following = [fall for fall in falls if fall > rise]
        if not following:
            break
        first = value_at(time, columns["v(lq1)"], rise - SAMPLE_LEAD_PS * 1e-12) > threshold
        second = value_at(time, columns["v(lq2)"], following[0] - SAMPLE_LEAD_PS * 1e-12) > threshold
        pairs.append((previous, int(first), int(second)))
    return pairs


def count_errors(pairs, rate_mbps, sent):
    """Best latency, errors and bits against the sent sequence."""
    ui = unit_interval_ps(rate_mbps) * 1e-12
    best = None
    for latency in LATENCIES:
        errors = bits = 0
        for edge, first, second in pairs:
            index = int(math.floor(edge / ui)) - latency
            if index < 0 or index + 1 >= len(sent):
                continue
            errors += (first != sent[index]) + (second != sent[index + 1])
            bits += 2
        if bits and (best is None or errors < best[1] or (errors == best[1] and bits > best[2])):
            best = (latency, errors, bits)
    if best is None:
        raise WaveformError("no received bit lies within the sent sequence")
    return best


def average_power_mw(columns, start_s, stop_s):
    """Mean of v(vdd) * -i(vdd) over [start_s, stop_s], trapezoidal."""
    time = columns["time"]
    power = [-volts * amps for volts, amps in zip(columns["v(vdd)"], columns["i(vdd)"])]
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start_s), min(time[index], stop_s)
        if right <= left:
            continue
        p_left = value_at(time, power, left)
        p_right = value_at(time, power, right)
        energy += 0.5 * (p_left + p_right) * (right - left)
    if stop_s <= start_s:
        raise WaveformError("power window is empty")
    return energy / (stop_s - start_s) * 1e3


def read_settings(path):
    """Named unit interval and lock wait (s) of the run, from the deck's settings file."""
    if not path.is_file():
        raise WaveformError(f"no settings file {path}")
    found = {"interval": [], "lock_s": []}
    for line in path.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in found:
            raise WaveformError(f"{path}: unreadable line {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise WaveformError(f"{path}: unreadable line {line!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}: {fields[0]} is not finite")
        found[fields[0]].append(value)
    for name, values in found.items():
        if len(values) != 1:
            raise WaveformError(f"{path} names {len(values)} values of {name}, not one")
    interval, lock = found["interval"][0], found["lock_s"][0]
    if interval != int(interval):
        raise WaveformError(f"{path}: interval {interval} is not a whole number")
    if lock < 0:
        raise WaveformError(f"{path}: lock wait {lock} is negative")
    return int(interval), lock


def data_edges(columns, sent, ui_ps):
    """Crossings of vref by din at each data edge, and their mean lag from the edge.

    Edge j is the start of bit j at j unit intervals. Every edge between unequal bits must
    be crossed within the run, and no other.
    """
    time = columns["time"]
    difference = [din - vref for din, vref in zip(columns["v(din)"], columns["v(xdut.vref)"])]
    found = sorted(crossings(time, difference, 0.0, True) + crossings(time, difference, 0.0, False))
    nominal_ps = SKEW_PS + 0.5 * EDGE_PS
    edges = {}
    for when in found:
        index = round((when * 1e12 - nominal_ps) / ui_ps)
        if abs(when * 1e12 - nominal_ps - index * ui_ps) > 0.25 * ui_ps:
            raise WaveformError(f"din crosses vref at {when * 1e9:.3f} ns, away from every data edge")
        if not 0 < index < len(sent) or sent[index] == sent[index - 1]:
            raise WaveformError(f"din crosses vref at {when * 1e9:.3f} ns, where the sent bits do not change")
        edges.setdefault(index, []).append(when)
    last = int((time[-1] * 1e12 - nominal_ps) / ui_ps)
    for index in range(1, min(last, len(sent))):
        if sent[index] != sent[index - 1] and index not in edges:
            raise WaveformError(f"din does not cross vref at the edge of bit {index}")
    if not edges:
        raise WaveformError("din never crosses vref")
    lags = [when - index * ui_ps * 1e-12 for index, whens in edges.items() for when in whens]
    return edges, sum(lags) / len(lags)


def interval_bounds(edges, lag, index, ui_ps):
    """Start and end of bit index.

    Where din does not cross vref (a repeated bit) the bound is placed where a crossing
    would have been: the edge's nominal time plus the mean lag of the run's crossings.
    """
    ui = ui_ps * 1e-12
    start = max(edges[index]) if index in edges else index * ui + lag
    end = min(edges[index + 1]) if index + 1 in edges else (index + 1) * ui + lag
    return start, end


def tail_instants(columns, clock_rising, tail, threshold):
    """(forwarded clock edge, tail turn-on) pairs, counted from time zero.

    The k-th fall of a flip-flop's local clock answers the k-th forwarded clock edge of
    its polarity, so an instant that drifts by a whole period is never paired with the
    next edge.
    """
    time = columns["time"]
    clock = [p - n for p, n in zip(columns["v(ckp)"], columns["v(ckn)"])]
    forwarded = crossings(time, clock, 0.0, rising=clock_rising)
    turns = crossings(time, columns[tail], threshold, rising=False)
    if not forwarded:
        raise WaveformError("the forwarded clock has no edge")
    if not turns:
        raise WaveformError(f"{tail} never falls through vdd/2")
    if len(turns) > len(forwarded):
        raise WaveformError(f"{tail} falls {len(turns)} times on {len(forwarded)} clock edges")
    pairs = list(zip(forwarded, turns))
    if any(turn <= edge for edge, turn in pairs):
        raise WaveformError(f"{tail} falls before the clock edge it answers")
    return pairs


def margins(columns, rate_mbps, sent, interval, skip_ps):
    """Least distance of each flip-flop's tail turn-on to the bounds of its named bit."""
    ui_ps = unit_interval_ps(rate_mbps)
    ui = ui_ps * 1e-12
    supply = columns["v(vdd)"]
    threshold = 0.5 * sum(supply) / len(supply)
    edges, lag = data_edges(columns, sent, ui_ps)
    stop = columns["time"][-1]

    result = {}
    for name, tail, clock_rising in (("q1", TAILS[0], True), ("q2", TAILS[1], False)):
        # Pair the tail turn-ons with their clock edges
        pairs = tail_instants(columns, clock_rising, tail, threshold)
        delays = sorted(turn - edge for edge, turn in pairs if turn > skip_ps * 1e-12)
        if delays and delays[-1] - delays[0] > 0.5 * ui:
            raise WaveformError(f"the delay to {tail} moves by {(delays[-1] - delays[0]) * 1e12:.0f} ps "
                                "over the run, so clock edges were lost or added")

        # Measure each instant against its named bit
        after_start = before_end = None
        count = 0
        for edge, turn in pairs:
            if turn <= skip_ps * 1e-12:
                continue
            place = (edge - lag) / ui
            if abs(place - math.floor(place) - 0.5) * ui_ps < CLOCK_EDGE_GUARD_PS:
                raise WaveformError(f"the clock edge at {edge * 1e9:.3f} ns lies midway between data edges")
            index = round(place) + interval
            start, end = interval_bounds(edges, lag, index, ui_ps)
            if end > stop or index + 1 >= len(sent):
                continue
            early, late = turn - start, end - turn
            after_start = early if after_start is None else min(after_start, early)
            before_end = late if before_end is None else min(before_end, late)
            count += 1
        if count < LEAST_INSTANTS:
            raise WaveformError(f"only {count} instants of {tail} lie inside the run after start-up")
        log(f"{name}: {count} instants {delays[len(delays) // 2] * 1e12:.1f} ps after the clock edge, "
            f"{after_start * 1e12:.1f} ps after the start and {before_end * 1e12:.1f} ps before "
            f"the end of interval {interval}")
        result[name] = min(after_start, before_end) * 1e12
        result[f"delay_{name}"] = delays[len(delays) // 2] * 1e12
    return result


def read_instants(path):
    """q1 tail turn-on after ckp (ps) at every code and the mean step, from a delay bench's
    printed figures."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no delay bench output {path}")
    found, steps = {}, []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(instant_code_([0-9]+)_ps|mean_step_ps)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match[3])
        except ValueError:
            raise WaveformError(f"{path}: unreadable line {line!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}: unreadable line {line!r}")
        if match[2] is None:
            steps.append(value)
            continue
        code = int(match[2])
        if code in found:
            raise WaveformError(f"{path}: repeated instant of code {code}")
        found[code] = value
    if sorted(found) != list(range(16)):
        raise WaveformError(f"{path} gives instants for codes {sorted(found)}, not 0 to 15")
    if len(steps) != 1 or steps[0] <= 0:
        raise WaveformError(f"{path} gives no single positive mean step")
    return [found[code] for code in range(16)], steps[0]


def rescale(instants_ps, step_ps, rate_mbps, bench_mbps=800):
    """Instants at another rate, whose locked step scales with the period.

    Tap k is the output of cell k + 1, so the instant at code k holds k + 1 steps and a
    fixed part that does not follow the rate.
    """
    change = step_ps * (bench_mbps / rate_mbps - 1)
    return [instant + (code + 1) * change for code, instant in enumerate(instants_ps)]


def choose_code(instants_ps, rate_mbps, lead_ps=0.0, intervals=range(4)):
    """(code, interval, error ps) that puts the tail turn-on nearest the middle of a bit.

    The middle of the named bit lies (interval + 1/2) unit intervals after the data edge
    that the forwarded clock edge is nearest, and the clock edge lies lead_ps ahead of
    that data edge. Data edges cross SKEW_PS after the clock edges of an aligned run.
    """
    ui_ps = unit_interval_ps(rate_mbps)
    if not 0 <= lead_ps < 0.5 * ui_ps - CLOCK_EDGE_GUARD_PS:
        raise WaveformError(f"a clock lead of {lead_ps:.0f} ps does not name one nearest data edge")
    best = None
    for interval in intervals:
        target = (interval + 0.5) * ui_ps + lead_ps + SKEW_PS
        for code, instant in enumerate(instants_ps):
            error = instant - target
            if best is None or abs(error) < abs(best[2]):
                best = (code, interval, error)
    return best


def evaluate(path, rate_mbps, skip_ps, interval_path=None):
    """Figures of a run, judged from the later of skip_ps and the deck's lock wait."""
    path = Path(path)
    columns = read_waveform(path, COLUMNS + CLOCK + TAILS + DATA)
    sent = prbs7(STREAMS[rate_mbps])
    interval, lock = read_settings(Path(interval_path) if interval_path else path.with_name(SETTINGS))
    skip_ps = max(skip_ps, lock * 1e12)
    log(f"judging from {skip_ps / 1e3:.2f} ns, interval {interval}")
    pairs = received_bits(columns, skip_ps)
    latency, errors, bits = count_errors(pairs, rate_mbps, sent)
    margin = margins(columns, rate_mbps, sent, interval, skip_ps)

    # Average power over whole clock periods after start-up
    period_s = 2 * unit_interval_ps(rate_mbps) * 1e-12
    start = skip_ps * 1e-12
    periods = int((columns["time"][-1] - start) / period_s)
    power = average_power_mw(columns, start, start + periods * period_s)
    return {"errors": errors, "bits": bits, "latency_bits": latency, "power_mw": power,
            "margin_ps": min(margin["q1"], margin["q2"]), "margin_q1_ps": margin["q1"],
            "margin_q2_ps": margin["q2"], "tail_delay_q1_ps": margin["delay_q1"],
            "tail_delay_q2_ps": margin["delay_q2"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count bit errors of a receive run.")
    parser.add_argument("--rate", type=int, choices=sorted(STREAMS), default=800, help="Mbit/s")
    parser.add_argument("--skip-ns", type=float, default=8.0,
                        help="start-up time left out when the deck's lock wait is shorter")
    parser.add_argument("--waveform", help="wrdata file (default: $SIGNOFF_DIR/receive.txt)")
    parser.add_argument("--interval", help=f"settings file (default: {SETTINGS} beside the waveform)")
    parser.add_argument("--choose", metavar="POST_LOG",
                        help="choose the code and interval from a delay bench's printed figures")
    parser.add_argument("--lead-ps", type=float, default=0.0, help="clock lead for --choose")
    args = parser.parse_args(argv)

    if args.choose:
        try:
            instants, step = read_instants(args.choose)
            code, interval, error = choose_code(rescale(instants, step, args.rate), args.rate, args.lead_ps)
        except WaveformError as error:
            print(f"receive: {error}", file=sys.stderr)
            return 1
        print(f"dcode = {code}")
        print(f"interval = {interval}")
        print(f"centring_error_ps = {error:.1f}")
        return 0

    try:
        result = evaluate(run_file(args.waveform, WAVEFORM), args.rate, args.skip_ns * 1e3,
                          args.interval)
    except WaveformError as error:
        print(f"receive: {error}", file=sys.stderr)
        return 1
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"latency_bits = {result['latency_bits']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    for name in ("margin_ps", "margin_q1_ps", "margin_q2_ps", "tail_delay_q1_ps", "tail_delay_q2_ps"):
        print(f"{name} = {result[name]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bit errors and power of a receive run."""

import argparse
import math
import sys

from ulurx.stimulus import STREAMS, prbs7, unit_interval_ps
from ulurx.waveform import WaveformError, crossings, read_waveform, run_file, value_at

WAVEFORM = "receive.txt"
COLUMNS = ("v(ckout)", "v(lq1)", "v(lq2)", "v(vdd)", "i(vdd)")
LATENCIES = range(0, 8)
SAMPLE_LEAD_PS = 100.0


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


def evaluate(path, rate_mbps, skip_ps):
    columns = read_waveform(path, COLUMNS)
    sent = prbs7(STREAMS[rate_mbps])
    pairs = received_bits(columns, skip_ps)
    latency, errors, bits = count_errors(pairs, rate_mbps, sent)

    # Average power over whole clock periods after start-up
    period_s = 2 * unit_interval_ps(rate_mbps) * 1e-12
    start = skip_ps * 1e-12
    periods = int((columns["time"][-1] - start) / period_s)
    power = average_power_mw(columns, start, start + periods * period_s)
    return {"errors": errors, "bits": bits, "latency_bits": latency, "power_mw": power}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count bit errors of a receive run.")
    parser.add_argument("--rate", type=int, choices=sorted(STREAMS), default=800, help="Mbit/s")
    parser.add_argument("--skip-ns", type=float, default=20.0, help="start-up time left out")
    parser.add_argument("--waveform", help="wrdata file (default: $SIGNOFF_DIR/receive.txt)")
    args = parser.parse_args(argv)

    try:
        result = evaluate(run_file(args.waveform, WAVEFORM), args.rate, args.skip_ns * 1e3)
    except WaveformError as error:
        print(f"receive: {error}", file=sys.stderr)
        return 1
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"latency_bits = {result['latency_bits']}")
    print(f"power_mw = {result['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

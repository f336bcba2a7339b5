"""Receive measurement on synthetic load flip-flop waveforms."""

import math

import pytest

from ulurx import receive
from ulurx.stimulus import STREAMS, prbs7, unit_interval_ps

RATE = 800
VDD = 1.2
CLOCK_TO_Q_PS = 120.0
CKOUT_DELAY_PS = 830.0


def synthesize(tmp_path, flip=None, swap=False, stuck=None, invert=False, supply_ma=1.0,
               delay_ps=CKOUT_DELAY_PS, rate=RATE):
    """Ideal receiver: q1 samples at each ckout rise less its delay, q2 half a period later.

    swap gives q1 the later bit of each pair and q2 the earlier one, as a receiver whose
    flip-flops evaluate on the wrong edges would.
    """
    ui = unit_interval_ps(rate)
    period = 2 * ui
    sent = prbs7(STREAMS[rate])
    stop = len(sent) * ui
    step = 10.0

    # Bits each load flip-flop holds, as (time it changes, value)
    changes_q1, changes_q2 = [(0.0, 0)], [(0.0, 0)]
    rise = delay_ps
    count = 0
    while rise + period < stop:
        index = int(math.floor((rise - delay_ps + 0.5 * ui) / ui))
        first, second = sent[index], sent[index + 1]
        if swap:
            first, second = second, first
        if flip == count:
            second = 1 - second
        changes_q1.append((rise + 0.5 * period + CLOCK_TO_Q_PS, first))
        changes_q2.append((rise + period + CLOCK_TO_Q_PS, second))
        rise += period
        count += 1

    def level(changes, when):
        value = 0
        for start, bit in changes:
            if start <= when:
                value = bit
        return value

    rows = []
    time = 0.0
    while time <= stop:
        phase = (time - delay_ps) % period
        ckout = VDD if time >= delay_ps and phase < 0.5 * period else 0.0
        q1, q2 = level(changes_q1, time), level(changes_q2, time)
        if stuck is not None:
            q1 = q2 = stuck
        if invert:
            q1, q2 = 1 - q1, 1 - q2
        current = -supply_ma * 1e-3 * (1 + 0.5 * math.sin(2 * math.pi * time / period))
        rows.append((time * 1e-12, ckout, q1 * VDD, q2 * VDD, VDD, current))
        time += step

    path = tmp_path / receive.WAVEFORM
    with open(path, "w") as handle:
        handle.write("time v(ckout) v(lq1) v(lq2) v(vdd) i(vdd)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path, rate=RATE):
    return receive.evaluate(path, rate, 20000.0)


def test_clean_stream_has_no_errors(tmp_path):
    result = run(synthesize(tmp_path))
    assert result["errors"] == 0
    assert result["bits"] >= 128


def test_one_flipped_bit_is_one_error(tmp_path):
    result = run(synthesize(tmp_path, flip=40))
    assert result["errors"] == 1


@pytest.mark.parametrize("case", [
    {"swap": True},
    {"stuck": 0},
    {"stuck": 1},
    {"invert": True},
])
def test_broken_streams_give_many_errors(tmp_path, case):
    result = run(synthesize(tmp_path, **case))
    assert result["errors"] > 30


@pytest.mark.parametrize("delay_ps", [CKOUT_DELAY_PS, CKOUT_DELAY_PS + 4 * 1250.0])
def test_latency_is_found_low_and_high_in_the_range(tmp_path, delay_ps):
    result = run(synthesize(tmp_path, delay_ps=delay_ps))
    assert result["errors"] == 0
    assert result["latency_bits"] in receive.LATENCIES


def test_fast_stream_is_clean(tmp_path):
    result = run(synthesize(tmp_path, rate=1200, delay_ps=560.0), rate=1200)
    assert result["errors"] == 0
    assert result["bits"] >= 128


def test_power_is_supply_times_mean_current(tmp_path):
    result = run(synthesize(tmp_path, supply_ma=1.0))
    assert result["power_mw"] == pytest.approx(1.2, rel=0.01)
    result = run(synthesize(tmp_path, supply_ma=0.5))
    assert result["power_mw"] == pytest.approx(0.6, rel=0.01)


def test_missing_waveform_fails(tmp_path):
    code = receive.main(["--waveform", str(tmp_path / "absent.txt")])
    assert code != 0


@pytest.mark.parametrize("text", [
    "",
    "time v(ckout) v(lq1)\n0 0 0\n",
    "time v(ckout) v(lq1) v(lq2) v(vdd) i(vdd)\n0 0 0 0 1.2\n",
    "time v(ckout) v(lq1) v(lq2) v(vdd) i(vdd)\n0 0 0 0 1.2 x\n",
    "0 0 0 0 1.2 0\n1e-9 0 0 0 1.2 0\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    assert receive.main(["--waveform", str(path)]) != 0


def test_no_signoff_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert receive.main([]) != 0

"""Receive measures on synthetic waveforms of the forwarded clock, data and flip-flops."""

import math
import shutil

import pytest

import deckrun
from ulurx import receive
from ulurx.stimulus import EDGE_PS, SKEW_PS, STREAMS, prbs7, pwl_points, unit_interval_ps
from ulurx.waveform import value_at

RATE = 800
VDD = 1.2
SWING = 0.4
VREF = 0.2
CLOCK_TO_Q_PS = 120.0
CKOUT_LAG_PS = 30.0
TAIL_RAMP_PS = 20.0
SAMPLE_PS = 10.0
HEADER = ("time", "v(ckout)", "v(lq1)", "v(lq2)", "v(vdd)", "i(vdd)", "v(ckp)", "v(ckn)",
          "v(din)", "v(xdut.vref)", "v(xdut.xsampler.clk1)", "v(xdut.xsampler.clk2)")

# din crosses vref half an edge after each data edge starts, and the forwarded clock
# crosses half an edge after its own edge starts.
DATA_LAG_PS = SKEW_PS + 0.5 * EDGE_PS
CLOCK_LAG_PS = 0.5 * EDGE_PS


def centre_ps(rate=RATE, interval=1, lead_ps=0.0):
    """Delay from a forwarded clock crossing to the middle of the named unit interval."""
    ui = unit_interval_ps(rate)
    start = 2 * ui - lead_ps if lead_ps > 0 else 0.0
    edge = start + CLOCK_LAG_PS
    bit = round((edge - DATA_LAG_PS) / ui)
    return (bit + interval + 0.5) * ui + DATA_LAG_PS - edge


def square(times, high, low, ramp, stop, start_high=True):
    """Corners of a clock that leaves its resting level at each time for half a period."""
    points = [(0.0, high if start_high else low)]
    for when, back in times:
        first, second = (high, low) if start_high else (low, high)
        points += [(when - 0.5 * ramp, first), (when + 0.5 * ramp, second),
                   (back - 0.5 * ramp, second), (back + 0.5 * ramp, first)]
    points.append((stop, points[-1][1]))
    return [when for when, _ in points], [value for _, value in points]


def synthesize(tmp_path, flip=None, swap=False, stuck=None, invert=False, supply_ma=1.0,
               tail_ps=None, tail_q2_ps=None, shift_ps=0.0, ckout_ps=0.0, rate=RATE, interval=1,
               lead_ps=0.0, drop=None, still=None, lock_ps=0.0, wander=None):
    """Ideal receiver whose flip-flops turn their tails on tail_ps after each clock crossing.

    Each flip-flop takes the bit that din holds at its instant. shift_ps moves both
    instants by the same time without telling the named interval, and ckout_ps delays
    ckout and the load flip-flops behind the instants. swap gives q1 the later
    bit of each pair and q2 the earlier one, as a receiver whose flip-flops evaluate on the
    wrong edges would. still holds one of the columns at its first level. wander
    (until_ps, shift_ps) moves the instants before until_ps, as a loop that is still locking
    would, and lock_ps is the lock wait that the settings file names.
    """
    ui = unit_interval_ps(rate)
    period = 2 * ui
    sent = prbs7(STREAMS[rate])
    stop = (len(sent) - 8) * ui
    tail_ps = centre_ps(rate, interval, lead_ps) if tail_ps is None else tail_ps
    tail_q2_ps = tail_ps if tail_q2_ps is None else tail_q2_ps

    # Forwarded clock and data
    start = period - lead_ps if lead_ps > 0 else 0.0
    clock_edges = []
    when = start
    while when < stop:
        clock_edges.append(when)
        when += ui
    ckp = [(0.0, 0.0)]
    for index, when in enumerate(clock_edges):
        level = SWING if index % 2 == 0 else 0.0
        ckp += [(when, SWING - level), (when + EDGE_PS, level)]
    ckp.append((stop, ckp[-1][1]))
    data = [point for point in pwl_points(sent, rate) if point[0] < stop]
    data.append((stop, data[-1][1]))

    # Tail turn-on instants and the bits they take
    instants = [[], []]
    for index, when in enumerate(clock_edges):
        side = index % 2
        instant = when + CLOCK_LAG_PS + (tail_ps if side == 0 else tail_q2_ps) + shift_ps
        if wander and when < wander[0]:
            instant += wander[1]
        if instant + period < stop:
            instants[side].append(instant)
    count = min(len(instants[0]), len(instants[1]))

    def bit_at(instant):
        return sent[int(math.floor((instant - DATA_LAG_PS) / ui))]

    changes_q1, changes_q2 = [(0.0, 0)], [(0.0, 0)]
    for pair in range(count):
        rise = instants[0][pair] + CKOUT_LAG_PS + ckout_ps
        first, second = bit_at(instants[0][pair]), bit_at(instants[1][pair])
        if swap:
            first, second = second, first
        if flip == pair:
            second = 1 - second
        changes_q1.append((rise + 0.5 * period + CLOCK_TO_Q_PS, first))
        changes_q2.append((rise + period + CLOCK_TO_Q_PS, second))

    def level(changes, when):
        value = 0
        for begin, bit in changes:
            if begin <= when:
                value = bit
        return value

    signals = {
        "v(ckp)": ([t for t, _ in ckp], [v for _, v in ckp]),
        "v(din)": ([t for t, _ in data], [v for _, v in data]),
        "v(xdut.xsampler.clk1)": square([(t, t + 0.5 * period) for t in instants[0]],
                                        VDD, 0.0, TAIL_RAMP_PS, stop),
        "v(xdut.xsampler.clk2)": square([(t, t + 0.5 * period) for t in instants[1]],
                                        VDD, 0.0, TAIL_RAMP_PS, stop),
        "v(ckout)": square([(t + CKOUT_LAG_PS + ckout_ps, t + CKOUT_LAG_PS + ckout_ps + 0.5 * period)
                            for t in instants[0]], VDD, 0.0, TAIL_RAMP_PS, stop,
                           start_high=False),
    }

    names = [name for name in HEADER if name != drop]
    rows = []
    time = 0.0
    while time <= stop:
        values = {
            "v(vdd)": VDD,
            "i(vdd)": -supply_ma * 1e-3 * (1 + 0.5 * math.sin(2 * math.pi * time / period)),
            "v(xdut.vref)": VREF,
            "v(lq1)": level(changes_q1, time),
            "v(lq2)": level(changes_q2, time),
        }
        for name, (times, points) in signals.items():
            values[name] = value_at(times, points, 0.0 if name == still else time)
        values["v(ckn)"] = SWING - values["v(ckp)"]
        for name in ("v(lq1)", "v(lq2)"):
            bit = values[name]
            if stuck is not None:
                bit = stuck
            if invert:
                bit = 1 - bit
            values[name] = bit * VDD
        rows.append([time * 1e-12] + [values[name] for name in names[1:]])
        time += SAMPLE_PS

    path = tmp_path / receive.WAVEFORM
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (tmp_path / receive.SETTINGS).write_text(f"interval = {interval}\nlock_s = {lock_ps * 1e-12:.6e}\n")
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


@pytest.mark.parametrize("ckout_ps, latency", [(0.0, 0), (4 * 1250.0, 4)])
def test_latency_is_found_low_and_high_in_the_range(tmp_path, ckout_ps, latency):
    result = run(synthesize(tmp_path, ckout_ps=ckout_ps))
    assert result["errors"] == 0
    assert result["latency_bits"] == latency


def test_fast_stream_is_clean(tmp_path):
    result = run(synthesize(tmp_path, rate=1200), rate=1200)
    assert result["errors"] == 0
    assert result["bits"] >= 128
    assert result["margin_ps"] == pytest.approx(0.5 * unit_interval_ps(1200), abs=1.0)


def test_power_is_supply_times_mean_current(tmp_path):
    result = run(synthesize(tmp_path, supply_ma=1.0))
    assert result["power_mw"] == pytest.approx(1.2, rel=0.01)
    result = run(synthesize(tmp_path, supply_ma=0.5))
    assert result["power_mw"] == pytest.approx(0.6, rel=0.01)


# Margin of the sampling instant

@pytest.mark.parametrize("interval", [0, 1, 2])
def test_instant_at_the_centre_has_half_an_interval(tmp_path, interval):
    result = run(synthesize(tmp_path, interval=interval))
    assert result["margin_ps"] == pytest.approx(625.0, abs=1.0)
    assert result["margin_q1_ps"] == pytest.approx(625.0, abs=1.0)
    assert result["margin_q2_ps"] == pytest.approx(625.0, abs=1.0)
    assert result["tail_delay_q1_ps"] == pytest.approx(centre_ps(interval=interval), abs=1.0)


@pytest.mark.parametrize("shift_ps", [-312.5, 312.5])
def test_instant_a_quarter_off_has_a_quarter(tmp_path, shift_ps):
    result = run(synthesize(tmp_path, shift_ps=shift_ps))
    assert result["margin_ps"] == pytest.approx(312.5, abs=1.0)


@pytest.mark.parametrize("shift_ps, margin_ps", [
    (1250.0, -625.0),
    (-1250.0, -625.0),
    (2500.0, -1875.0),
    (700.0, -75.0),
])
def test_instant_outside_its_interval_is_negative(tmp_path, shift_ps, margin_ps):
    result = run(synthesize(tmp_path, shift_ps=shift_ps))
    assert result["errors"] == 0
    assert result["margin_ps"] == pytest.approx(margin_ps, abs=1.0)


@pytest.mark.parametrize("early_ps, late_ps", [(0.0, 400.0), (-250.0, 0.0)])
def test_unequal_flip_flops_give_the_smaller(tmp_path, early_ps, late_ps):
    centre = centre_ps()
    result = run(synthesize(tmp_path, tail_ps=centre + early_ps, tail_q2_ps=centre + late_ps))
    q1, q2 = 625.0 - abs(early_ps), 625.0 - abs(late_ps)
    assert result["margin_q1_ps"] == pytest.approx(q1, abs=1.0)
    assert result["margin_q2_ps"] == pytest.approx(q2, abs=1.0)
    assert result["margin_ps"] == pytest.approx(min(q1, q2), abs=1.0)


def test_leading_clock_names_the_interval_from_the_nearest_data_edge(tmp_path):
    result = run(synthesize(tmp_path, lead_ps=585.0, tail_ps=centre_ps(lead_ps=585.0) - 100.0))
    assert result["margin_ps"] == pytest.approx(525.0, abs=1.0)
    assert result["tail_delay_q1_ps"] == pytest.approx(1.5 * 1250.0 + 585.0 + 1.0 - 100.0, abs=1.0)


# Lock wait

@pytest.mark.parametrize("lock_ps, errors", [(40000.0, 0), (0.0, 1)])
def test_bits_before_the_lock_wait_are_not_judged(tmp_path, lock_ps, errors):
    # Pair 8 is received about 22 ns into the run, inside a 40 ns lock wait.
    result = receive.evaluate(synthesize(tmp_path, flip=8, lock_ps=lock_ps), RATE, 8000.0)
    assert result["errors"] == errors


def test_lock_wait_shortens_the_judged_run(tmp_path):
    early = receive.evaluate(synthesize(tmp_path, lock_ps=0.0), RATE, 8000.0)
    late = receive.evaluate(synthesize(tmp_path, lock_ps=48000.0), RATE, 8000.0)
    assert early["bits"] - late["bits"] == pytest.approx(2 * 40000.0 / 2500.0, abs=2)
    assert late["bits"] >= 128


@pytest.mark.parametrize("lock_ps, margin_ps", [(40000.0, 625.0), (8000.0, 625.0 - 400.0)])
def test_margin_is_taken_after_the_lock_wait(tmp_path, lock_ps, margin_ps):
    # The instants lie 400 ps late until 30 ns, as a loop that is still locking leaves them.
    path = synthesize(tmp_path, lock_ps=lock_ps, wander=(30000.0, 400.0))
    result = receive.evaluate(path, RATE, 8000.0)
    assert result["margin_ps"] == pytest.approx(margin_ps, abs=1.0)


def test_repeated_bit_bounds_lie_where_a_crossing_would_be():
    edges = {3: [3 * 1250e-12 + 51e-12]}
    start, end = receive.interval_bounds(edges, 51e-12, 3, 1250.0)
    assert start == pytest.approx(3 * 1250e-12 + 51e-12)
    assert end == pytest.approx(4 * 1250e-12 + 51e-12)
    start, end = receive.interval_bounds(edges, 51e-12, 2, 1250.0)
    assert start == pytest.approx(2 * 1250e-12 + 51e-12)
    assert end == pytest.approx(3 * 1250e-12 + 51e-12)


@pytest.mark.parametrize("case", [
    {"drop": "v(xdut.xsampler.clk2)"},
    {"drop": "v(xdut.xsampler.clk1)"},
    {"drop": "v(ckp)"},
    {"still": "v(xdut.xsampler.clk1)"},
    {"still": "v(ckp)"},
    {"still": "v(din)"},
    {"lead_ps": 625.0},
])
def test_missing_clock_or_data_fails_without_figures(tmp_path, capsys, case):
    path = synthesize(tmp_path, **case)
    assert receive.main(["--waveform", str(path)]) != 0
    assert not deckrun.figures(capsys.readouterr().out)


@pytest.mark.parametrize("text", ["", "interval = 1.5\nlock_s = 0\n",
                                  "interval = 1\ninterval = 2\nlock_s = 0\n",
                                  "code = 1\nlock_s = 0\n", "interval = one\nlock_s = 0\n",
                                  "interval = 1\n", "interval = 1\nlock_s = 4e-8\nlock_s = 5e-8\n",
                                  "interval = 1\nlock_s = -4e-8\n", "interval = 1\nlock_s = soon\n",
                                  "interval = 1\nlock_s = inf\n"])
def test_bad_settings_file_fails(tmp_path, capsys, text):
    path = synthesize(tmp_path)
    (tmp_path / receive.SETTINGS).write_text(text)
    assert receive.main(["--waveform", str(path)]) != 0
    assert not deckrun.figures(capsys.readouterr().out)


def test_missing_settings_file_fails(tmp_path, capsys):
    path = synthesize(tmp_path)
    (tmp_path / receive.SETTINGS).unlink()
    assert receive.main(["--waveform", str(path)]) != 0
    assert not deckrun.figures(capsys.readouterr().out)


def test_deck_writes_what_the_script_reads(tmp_path, capsys):
    shutil.copy(deckrun.ROOT / "benches" / "prbs7_800.inc", tmp_path)
    result = deckrun.run("benches/prbs.sp", "receive_centred.cir", tmp_path)
    assert result.returncode == 0, result.output
    assert receive.main(["--waveform", str(tmp_path / receive.WAVEFORM)]) == 0
    found = deckrun.figures(capsys.readouterr().out)
    assert found["margin_ps"] == pytest.approx(625.0, abs=2.0)
    assert found["tail_delay_q2_ps"] == pytest.approx(1876.0, abs=2.0)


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


# Choice of the delay code

def instants(first_ps, step_ps):
    return [first_ps + step_ps * code for code in range(16)]


def test_aligned_code_centres_the_instant():
    # The middle of interval 2 lies 3126 ps after the clock edge, 12.1 steps above code 0,
    # nearer than code 5 comes to the middle of interval 1 (63 ps).
    assert receive.choose_code(instants(1104.0, 167.0), RATE) == (12, 2, pytest.approx(-18.0, abs=0.1))
    assert receive.choose_code(instants(1104.0, 167.0), RATE, intervals=[1]) == (5, 1, pytest.approx(63.0, abs=0.1))


def test_leading_clock_adds_its_lead():
    assert receive.choose_code(instants(1104.0, 167.0), RATE, 585.0) == (8, 1, pytest.approx(-21.0, abs=0.1))


@pytest.mark.parametrize("step_ps, code", [(83.5, 9), (167.0, 12)])
def test_code_follows_the_step(step_ps, code):
    assert receive.choose_code(instants(1104.0, step_ps), RATE)[0] == code


def test_fast_rate_takes_its_own_interval():
    code, interval, error = receive.choose_code(instants(1048.0, 111.0), 1200)
    assert (code, interval) == (2, 1)
    assert error == pytest.approx(1048.0 + 222.0 - 1.5 * 1e6 / 1200 - 1.0, abs=0.1)


@pytest.mark.parametrize("first_ps, interval", [(400.0, 0), (1870.0, 1), (3100.0, 2)])
def test_interval_is_the_one_whose_middle_a_code_reaches(first_ps, interval):
    code, found, error = receive.choose_code(instants(first_ps, 30.0), RATE)
    assert found == interval
    assert abs(error) <= 15.0


def test_lead_beyond_half_an_interval_fails():
    with pytest.raises(receive.WaveformError):
        receive.choose_code(instants(1104.0, 167.0), RATE, 625.0)


def bench_log(path, first_ps=1104.0, step_ps=167.0, drop=None, extra=""):
    lines = [f"delay_code_{code}_ps = {900.0 + step_ps * code:.2f}" for code in range(16)]
    lines += [f"instant_code_{code}_ps = {value:.2f}" for code, value in enumerate(instants(first_ps, step_ps))
              if code != drop]
    lines.append(f"mean_step_ps = {step_ps:.2f}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_choice_from_a_delay_bench_log(tmp_path, capsys):
    path = bench_log(tmp_path / "post.log")
    assert receive.main(["--choose", str(path), "--lead-ps", "585"]) == 0
    found = deckrun.figures(capsys.readouterr().out)
    assert (found["dcode"], found["interval"]) == (8, 1)
    assert found["centring_error_ps"] == pytest.approx(-21.0, abs=0.1)


def test_faster_rate_scales_the_step_and_keeps_the_fixed_part():
    # 937 ps fixed and 167 ps a step at 800 Mbit/s give 111.3 ps a step at 1.2 Gbit/s.
    scaled = receive.rescale(instants(1104.0, 167.0), 167.0, 1200)
    assert scaled[0] == pytest.approx(937.0 + 167.0 * 2 / 3, abs=0.01)
    assert scaled[15] == pytest.approx(937.0 + 16 * 167.0 * 2 / 3, abs=0.01)
    assert receive.rescale(instants(1104.0, 167.0), 167.0, 800) == instants(1104.0, 167.0)


def test_delay_bench_log_without_a_step_fails(tmp_path, capsys):
    path = bench_log(tmp_path / "post.log")
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("mean_step_ps")) + "\n")
    assert receive.main(["--choose", str(path), "--rate", "1200"]) != 0
    assert not deckrun.figures(capsys.readouterr().out)


def test_choice_at_the_faster_rate(tmp_path, capsys):
    path = bench_log(tmp_path / "post.log")
    assert receive.main(["--choose", str(path), "--rate", "1200"]) == 0
    found = deckrun.figures(capsys.readouterr().out)
    assert (found["dcode"], found["interval"]) == (2, 1)


@pytest.mark.parametrize("drop, extra", [(3, ""), (None, "instant_code_3_ps = 1.0\n"),
                                         (None, "instant_code_4_ps = soon\n"),
                                         (None, "mean_step_ps = 160.0\n")])
def test_bad_delay_bench_log_fails(tmp_path, capsys, drop, extra):
    path = bench_log(tmp_path / "post.log", drop=drop, extra=extra)
    assert receive.main(["--choose", str(path)]) != 0
    assert not deckrun.figures(capsys.readouterr().out)

"""Delay per code on synthetic clock and register waveforms."""

import pytest

import deckrun
from ulurx import delay
from ulurx.waveform import value_at

VDD = 1.2
SWING = 0.4
PERIOD = 2500.0
CLOCK_FALL = 250.0
CLOCK_RISE = 1500.0
CLOCK_RAMP = 100.0
OUTPUT_RAMP = 40.0
REGISTER_RAMP = 50.0
REGISTER_DELAY = 100.0
SAMPLE = 10.0
TAIL_LAG = 120.0
HEADER = "time v(ckp) v(ck_dl) v(vdd) v(xdl.reg0) v(xdl.reg1) v(xdl.reg2) v(xdl.reg3) v(xsmp.clk1)"


def linear(start, step):
    return [start + step * code for code in delay.CODES]


def code_order(skip=(), short=(), ends=3):
    """Code of each ck_dl high phase, two phases a code and ends phases at codes 0 and 15."""
    order = []
    for code in delay.CODES:
        if code in skip or code in short:
            continue
        order += [code] * (ends if code in (0, 15) else 2)
    return order


def line_edges(delays, duty=None, runt=None, swallow=None, skip=(), short=(), stray=None,
               ends=3, approach=()):
    """ck_dl edges (ps, level) and select register changes (ps, value).

    High phase n rises after ckp rise n and falls after ckp fall n + 1, each by the delay of
    its code less or plus half its duty error. The register takes the code of a phase
    100 ps after the fall before it, like a register loaded as the tree root falls. A stray
    (code, other) pair gives the first phase of code to the other code, 300 ps late.
    approach adds phases at code 0 ahead of the others, with these delays, as a loop
    that is still locking gives them.
    """
    duty = duty or {}
    order = [0] * len(approach) + code_order(skip, short, ends)
    late = [value - delays[0] for value in approach] + [0.0] * (len(order) - len(approach))
    if stray:
        index = order.index(stray[0])
        order[index] = stray[1]
        late[index] = 300.0
    edges, changes = [], []
    last_fall = CLOCK_FALL + delays[0] + late[0] + 0.5 * duty.get(0, 0.0)
    edges.append((last_fall, 0))
    swallowed = False
    for index, code in enumerate(order):
        offset = 0.5 * duty.get(code, 0.0)
        rise = CLOCK_RISE + index * PERIOD + delays[code] + late[index] - offset
        fall = CLOCK_FALL + (index + 1) * PERIOD + delays[code] + late[index] + offset
        if index and code != order[index - 1]:
            load = last_fall + REGISTER_DELAY
            if code - 1 in short:
                changes.append((load, delay.gray(code - 1)))
                changes.append((load + 300.0, delay.gray(code)))
            else:
                changes.append((load, delay.gray(code)))
            if code == runt:
                edges += [(load + 200.0, 1), (load + 350.0, 0)]
            if code == swallow and not swallowed:
                swallowed = True
                continue
        edges += [(rise, 1), (fall, 0)]
        last_fall = fall
    if 15 in short:
        changes.append((last_fall + REGISTER_DELAY, delay.gray(15)))
    stop = last_fall + 1000.0
    return edges, changes, stop


def clock_edges(stop):
    edges = []
    for cycle in range(int(stop / PERIOD) + 1):
        edges += [(CLOCK_FALL + cycle * PERIOD, 0), (CLOCK_RISE + cycle * PERIOD, 1)]
    return [(when, level) for when, level in edges if when + CLOCK_RAMP < stop]


def breakpoints(edges, start, high, ramp, stop):
    """Piecewise-linear corners of a signal with linear edges centred on their times."""
    times, values = [0.0], [start]
    level = start
    for when, new in sorted(edges):
        times += [when - 0.5 * ramp, when + 0.5 * ramp]
        values += [level, new * high]
        level = new * high
    times.append(stop)
    values.append(level)
    return times, values


def tail_edges(edges, lag, stop):
    """The q1 flip-flop's local clock, low for half a period from lag after each ck_dl rise."""
    result = []
    for when, level in edges:
        if level == 1 and when + lag + 0.5 * PERIOD < stop:
            result += [(when + lag, 0), (when + lag + 0.5 * PERIOD, 1)]
    return result


def synthesize(path, delays, drop=None, garble=None, stuck=False, lock_ps=0.0, tail_lag=TAIL_LAG,
               **options):
    """Write a wrdata-style file of ckp, ck_dl, vdd, the select register and the q1 tail,
    and the lock wait file beside it."""
    edges, changes, stop = line_edges(delays, **options)
    signals = {
        "v(ckp)": breakpoints(clock_edges(stop), SWING, SWING, CLOCK_RAMP, stop),
        "v(ck_dl)": breakpoints([] if stuck else edges, VDD, VDD, OUTPUT_RAMP, stop),
        "v(xsmp.clk1)": breakpoints(tail_edges(edges, tail_lag, stop), 1, VDD, OUTPUT_RAMP, stop),
    }
    for bit in range(4):
        bit_changes = [(when, (value >> bit) & 1) for when, value in changes]
        signals[f"v(xdl.reg{bit})"] = breakpoints(bit_changes, 0.0, VDD, REGISTER_RAMP, stop)

    names = HEADER.split()
    if drop:
        names.remove(drop)
    lines = [" ".join(names)]
    time = 0.0
    while time <= stop:
        row = []
        for name in names[1:]:
            if name == "v(vdd)":
                row.append(VDD)
            else:
                row.append(value_at(*signals[name], time))
        lines.append(" ".join(f"{value:.9e}" for value in [time * 1e-12] + row))
        time += SAMPLE
    if garble:
        lines[garble] = lines[garble].rsplit(" ", 1)[0] + " 0.6x"
    path.write_text("\n".join(lines) + "\n")
    path.with_name(delay.LOCK).write_text(f"lock_s = {lock_ps * 1e-12:.6e}\n")
    return path


def figures(path, capsys):
    assert delay.main(["--waveform", str(path)]) == 0
    return deckrun.figures(capsys.readouterr().out)


def assert_delays(found, delays):
    for code in delay.CODES:
        assert found[f"delay_code_{code}_ps"] == pytest.approx(delays[code], abs=1.0)


def first_phase_rise(approach):
    """Rise of the first phase after the approach phases, ps."""
    return CLOCK_RISE + len(approach) * PERIOD


def test_known_delays_are_read_back(tmp_path, capsys):
    delays = linear(600.0, 100.0)
    found = figures(synthesize(tmp_path / "delay.txt", delays), capsys)
    assert_delays(found, delays)
    assert found["min_step_ps"] == pytest.approx(100.0, abs=1.0)
    assert found["max_step_ps"] == pytest.approx(100.0, abs=1.0)
    assert found["span_ps"] == pytest.approx(1500.0, abs=1.0)
    assert found["duty_error_ps"] == pytest.approx(0.0, abs=1.0)
    assert found["mean_step_ps"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("step", [83.5, 167.0])
def test_mean_step_is_the_span_over_fifteen(tmp_path, capsys, step):
    delays = linear(700.0, step)
    delays[7] += 60.0
    found = figures(synthesize(tmp_path / "delay.txt", delays), capsys)
    assert found["mean_step_ps"] == pytest.approx(step, abs=0.1)
    assert found["span_ps"] == pytest.approx(15 * step, abs=1.0)


@pytest.mark.parametrize("lag", [60.0, 120.0])
def test_instant_is_the_q1_tail_turn_on(tmp_path, capsys, lag):
    delays = linear(600.0, 100.0)
    found = figures(synthesize(tmp_path / "delay.txt", delays, tail_lag=lag), capsys)
    for code in delay.CODES:
        assert found[f"instant_code_{code}_ps"] == pytest.approx(delays[code] + lag, abs=1.0)


def test_instant_takes_the_falling_tail_not_the_rising(tmp_path, capsys):
    # The tail rises half a period after it falls, so a rising crossing would read 1250 ps late.
    delays = linear(600.0, 100.0)
    found = figures(synthesize(tmp_path / "delay.txt", delays, tail_lag=TAIL_LAG), capsys)
    assert found["instant_code_3_ps"] == pytest.approx(delays[3] + TAIL_LAG, abs=1.0)
    assert found["instant_code_3_ps"] < delays[3] + 0.5 * PERIOD


def test_tail_that_never_turns_on_fails(tmp_path, capsys):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0), tail_lag=2000.0)
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


# Lock wait

def test_phases_before_the_lock_wait_are_not_measured(tmp_path, capsys):
    # Code 0 reads 450 ps while the loop locks and 600 ps once it has.
    approach = [450.0] * 4
    delays = linear(600.0, 100.0)
    lock = first_phase_rise(approach) - 100.0
    found = figures(synthesize(tmp_path / "delay.txt", delays, approach=approach, lock_ps=lock,
                               ends=1), capsys)
    assert_delays(found, delays)
    assert found["span_ps"] == pytest.approx(1500.0, abs=1.0)


def test_delay_is_followed_through_a_long_lock(tmp_path, capsys):
    # The delay at code 0 grows by 1600 ps while the loop locks, more than half a period,
    # so only following it edge by edge pairs the locked edges with the right ckp edges.
    approach = [300.0 + 200.0 * cycle for cycle in range(8)]
    delays = linear(1900.0, 167.0)
    lock = first_phase_rise(approach) - 100.0
    found = figures(synthesize(tmp_path / "delay.txt", delays, approach=approach, lock_ps=lock,
                               ends=1), capsys)
    assert_delays(found, delays)
    assert found["instant_code_15_ps"] == pytest.approx(delays[15] + TAIL_LAG, abs=1.0)


def test_lock_wait_past_code_0_fails(tmp_path, capsys):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0), lock_ps=4 * PERIOD + CLOCK_RISE)
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "lock_s = \n", "lock_s = soon\n", "lock_ns = 40\n",
                                  "lock_s = 4e-08\nlock_s = 5e-08\n", "lock_s = -1e-09\n",
                                  "lock_s = nan\n"])
def test_bad_lock_file_fails(tmp_path, capsys, text):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0))
    path.with_name(delay.LOCK).write_text(text)
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_lock_file_fails(tmp_path, capsys):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0))
    path.with_name(delay.LOCK).unlink()
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("large", [2, 12])
def test_span_and_largest_step(tmp_path, capsys, large):
    delays = linear(600.0, 100.0)
    for code in range(large + 1, 16):
        delays[code] += 75.0
    found = figures(synthesize(tmp_path / "delay.txt", delays), capsys)
    assert_delays(found, delays)
    assert found["max_step_ps"] == pytest.approx(175.0, abs=1.0)
    assert found["min_step_ps"] == pytest.approx(100.0, abs=1.0)
    assert found["span_ps"] == pytest.approx(1575.0, abs=1.0)


def test_swapped_codes_give_a_negative_step(tmp_path, capsys):
    delays = linear(600.0, 100.0)
    delays[6], delays[7] = delays[7], delays[6]
    found = figures(synthesize(tmp_path / "delay.txt", delays), capsys)
    assert_delays(found, delays)
    assert found["min_step_ps"] == pytest.approx(-100.0, abs=1.0)
    assert found["max_step_ps"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("early, late", [(-40.0, -90.0), (-90.0, -40.0)])
def test_smallest_step_is_the_worst_fall(tmp_path, capsys, early, late):
    delays = linear(600.0, 100.0)
    for code in range(4, 16):
        delays[code] += early - 100.0
    for code in range(12, 16):
        delays[code] += late - 100.0
    found = figures(synthesize(tmp_path / "delay.txt", delays), capsys)
    assert_delays(found, delays)
    assert found["min_step_ps"] == pytest.approx(min(early, late), abs=1.0)
    assert found["max_step_ps"] == pytest.approx(100.0, abs=1.0)


@pytest.mark.parametrize("duty, worst", [
    ({3: 30.0, 11: -45.0}, 45.0),
    ({3: -45.0, 11: 30.0}, 45.0),
    ({3: 45.0, 11: -30.0}, 45.0),
    ({3: -30.0, 11: 45.0}, 45.0),
])
def test_duty_error_is_the_worst_code(tmp_path, capsys, duty, worst):
    delays = linear(600.0, 100.0)
    found = figures(synthesize(tmp_path / "delay.txt", delays, duty=duty), capsys)
    assert_delays(found, delays)
    assert found["duty_error_ps"] == pytest.approx(worst, abs=1.0)


@pytest.mark.parametrize("case", [
    {"runt": 5},
    {"swallow": 9},
    {"runt": 3, "swallow": 12},
])
def test_runt_and_swallowed_pulse_keep_the_pairing(tmp_path, capsys, case):
    delays = linear(600.0, 100.0)
    found = figures(synthesize(tmp_path / "delay.txt", delays, **case), capsys)
    assert_delays(found, delays)
    assert found["min_step_ps"] == pytest.approx(100.0, abs=1.0)
    assert found["duty_error_ps"] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("stray", [(4, 10), (11, 2)])
def test_stray_code_in_a_change_is_not_measured(tmp_path, capsys, stray):
    delays = linear(600.0, 100.0)
    found = figures(synthesize(tmp_path / "delay.txt", delays, stray=stray), capsys)
    assert_delays(found, delays)
    assert found["max_step_ps"] == pytest.approx(100.0, abs=1.0)


@pytest.mark.parametrize("start, step", [(1400.0, 180.0), (1500.0, 200.0)])
def test_delays_beyond_one_period(tmp_path, capsys, start, step):
    delays = linear(start, step)
    assert delays[15] > 1.5 * PERIOD
    found = figures(synthesize(tmp_path / "delay.txt", delays), capsys)
    assert_delays(found, delays)
    assert found["span_ps"] == pytest.approx(15 * step, abs=1.0)


def test_missing_file_fails(tmp_path, capsys):
    assert delay.main(["--waveform", str(tmp_path / "absent.txt")]) != 0
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("drop", ["v(ck_dl)", "v(ckp)", "v(vdd)", "v(xdl.reg2)", "v(xsmp.clk1)"])
def test_missing_vector_fails(tmp_path, capsys, drop):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0), drop=drop)
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_garbled_line_fails(tmp_path, capsys):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0), garble=500)
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_short_line_fails(tmp_path, capsys):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0))
    lines = path.read_text().splitlines()
    lines[800] = " ".join(lines[800].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("case", [{"skip": (7,)}, {"short": (7,)}, {"short": (15,)}])
def test_code_never_held_fails(tmp_path, capsys, case):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0), **case)
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_stuck_output_fails(tmp_path, capsys):
    path = synthesize(tmp_path / "delay.txt", linear(600.0, 100.0), stuck=True)
    assert delay.main(["--waveform", str(path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_no_signoff_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert delay.main([]) != 0


def test_deck_writes_what_the_script_reads(tmp_path, capsys):
    result = deckrun.run("benches/delay.sp", "delay_codes.cir", tmp_path)
    assert result.returncode == 0, result.output
    found = figures(tmp_path / delay.WAVEFORM, capsys)
    assert_delays(found, linear(800.0, 150.0))
    assert found["span_ps"] == pytest.approx(2250.0, abs=1.0)
    assert found["mean_step_ps"] == pytest.approx(150.0, abs=0.1)
    assert found["instant_code_15_ps"] == pytest.approx(3050.0 + 120.0, abs=1.0)

"""Lock figures of the loop on synthetic replica edges."""

from pathlib import Path

import pytest

from ulurx import dll
from ulurx.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
PERIOD = 2500.0
RAMP = 20.0
RELEASE = 2000.0
RUN_DELAY = 3 * PERIOD
STOP = 100875.0
RESTART = 200875.0
END = 300000.0
INPUT_DELAY = 150.0


def edge_train(edges, end):
    """Points (ps, level) of a 0/1 signal with RAMP-wide edges at the (time, level) pairs."""
    level = 1 - edges[0][1] if edges else 0
    points = [(0.0, level)]
    for when, new in edges:
        if new == level:
            continue
        points += [(when - 0.5 * RAMP, level), (when + 0.5 * RAMP, new)]
        level = new
    points.append((end, level))
    return points


def write_run(path, errors_first, errors_second, end=END, gap=True, clock_high=PERIOD / 2):
    """A dll.txt whose replica delay, cycle by cycle, is PERIOD plus the error given.

    errors_first and errors_second map a cycle count after each segment's start to the
    replica's error in ps; a missing cycle keeps the last error. Every cell takes a
    fifteenth of the delay, so the edges also cross in the right order.
    """
    launches = []
    when = 500.0
    while when < end - 2 * PERIOD:
        if not gap or when < STOP or when >= RESTART:
            launches.append(when)
        when += PERIOD

    def error_at(launch):
        if launch < RESTART or not gap:
            table, start = errors_first, RELEASE
        else:
            table, start = errors_second, RESTART
        cycle = int((launch - start) // PERIOD)
        chosen = [value for count, value in sorted(table.items()) if count <= cycle]
        return chosen[-1] if chosen else table[min(table)]

    clock = []
    inputs = []
    cells = [[] for _ in range(dll.CELLS)]
    for launch in launches:
        clock += [(launch, 1), (launch + clock_high, 0)]
        start = launch + INPUT_DELAY
        inputs += [(start, 1), (start + clock_high, 0)]
        delay = PERIOD + error_at(launch)
        for index in range(dll.CELLS):
            step = delay * (index + 1) / dll.CELLS
            cells[index] += [(start + step, 1), (start + step + clock_high, 0)]
    run = [(RELEASE + RUN_DELAY, 1)]
    if gap:
        run += [(RESTART + PERIOD, 0), (RESTART + 4 * PERIOD, 1)]
    signals = {
        dll.RESET: edge_train([(RELEASE, 0)], end),
        dll.CLOCK: edge_train(sorted(clock), end),
        dll.RUN: edge_train(run, end),
        dll.INPUT: edge_train(sorted(inputs), end),
    }
    for name, edges in zip(dll.REPLICA, cells):
        signals[name] = edge_train(sorted(edges), end)

    # sample every signal on one time axis
    times = sorted({point[0] for points in signals.values() for point in points})
    names = [dll.SUPPLY] + list(signals)
    lines = ["time " + " ".join(names)]
    cursors = {name: 0 for name in signals}
    for when in times:
        values = [VDD]
        for name, points in signals.items():
            index = cursors[name]
            while index + 1 < len(points) and points[index + 1][0] <= when:
                index += 1
            cursors[name] = index
            left = points[index]
            right = points[min(index + 1, len(points) - 1)]
            if right[0] > left[0]:
                share = (when - left[0]) / (right[0] - left[0])
                level = left[1] + share * (right[1] - left[1])
            else:
                level = left[1]
            values.append(VDD * level)
        lines.append(f"{when * 1e-12:.12e} " + " ".join(f"{value:.6e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
    Path(path).with_name(dll.PLAN).write_text(f"run_ns = {END * 1e-3:g}\n")
    return path


def decaying(start, factor, cycles, settle=0.0):
    return {cycle: settle + start * factor ** cycle for cycle in range(cycles)}


def test_clean_lock(tmp_path):
    print("clean lock from -800 ps, error shrinking by 0.6 a cycle")
    path = write_run(tmp_path / "dll.txt", decaying(-800.0, 0.6, 30), decaying(-800.0, 0.6, 30))
    result = dll.evaluate(path)
    # -800 x 0.6^n is within 10 ps from cycle 9, launched 1 ns after rst plus 9 periods,
    # and timed where it leaves the replica
    assert result["lock_ns"] == pytest.approx((3000 - RELEASE + INPUT_DELAY + 10 * PERIOD - 8.06) * 1e-3, abs=0.01)
    assert result["phase_error_ps"] == pytest.approx(0.0, abs=0.5)
    assert result["overshoot_ps"] == pytest.approx(0.0, abs=0.1)


def test_lock_to_two_periods(tmp_path):
    print("relock at two periods reads +2500 ps")
    path = write_run(tmp_path / "dll.txt", decaying(-800.0, 0.6, 30), {0: PERIOD})
    result = dll.evaluate(path)
    assert result["phase_error_ps"] == pytest.approx(PERIOD, abs=1.0)


def test_settles_off_zero(tmp_path):
    print("loop settling at +22 ps locks without overshoot")
    path = write_run(tmp_path / "dll.txt", decaying(-800.0, 0.6, 30, settle=22.0),
                     decaying(-800.0, 0.6, 30, settle=22.0))
    result = dll.evaluate(path)
    assert result["phase_error_ps"] == pytest.approx(22.0, abs=0.5)
    assert result["overshoot_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["lock_ns"] < 40.0


@pytest.mark.parametrize("first, second", [(30.0, 45.0), (45.0, 30.0)])
def test_overshoot_worst_segment(tmp_path, first, second):
    print(f"overshoot of {first} ps then {second} ps reads the larger")
    path = write_run(tmp_path / "dll.txt", {0: -600.0, 5: first, 8: 0.0}, {0: -600.0, 5: second, 8: 0.0})
    result = dll.evaluate(path)
    assert result["overshoot_ps"] == pytest.approx(max(first, second), abs=0.5)


@pytest.mark.parametrize("first, second", [(5, 20), (20, 5)])
def test_lock_worst_segment(tmp_path, first, second):
    print(f"locks after {first} and {second} cycles read the longer")
    path = write_run(tmp_path / "dll.txt", {0: -500.0, first: 0.0}, {0: -500.0, second: 0.0})
    result = dll.evaluate(path)
    cycles = max(first, second)
    # The first segment's first launch comes 1 ns after rst falls, the second's starts it
    start = 3000.0 - RELEASE if first > second else 0.0
    expected = (start + INPUT_DELAY + cycles * PERIOD + PERIOD) * 1e-3
    assert result["lock_ns"] == pytest.approx(expected, abs=0.1)


def test_never_locks(tmp_path):
    print("a loop that keeps moving reads lock_ns as the run length")
    ramp = {cycle: -800.0 + 30.0 * cycle for cycle in range(60)}
    path = write_run(tmp_path / "dll.txt", ramp, ramp)
    result = dll.evaluate(path)
    assert result["lock_ns"] == pytest.approx(END * 1e-3)


def test_run_stopped_before_gap(tmp_path):
    print("a run halted before the clock gap has no relock")
    path = write_run(tmp_path / "dll.txt", decaying(-800.0, 0.6, 30), {0: 0.0}, end=60000.0, gap=False)
    result = dll.evaluate(path)
    assert result["lock_ns"] == pytest.approx(END * 1e-3)


def test_missing_plan(tmp_path):
    print("a run without its planned length fails")
    path = write_run(tmp_path / "dll.txt", decaying(-800.0, 0.6, 30), decaying(-800.0, 0.6, 30))
    path.with_name(dll.PLAN).unlink()
    with pytest.raises(WaveformError):
        dll.evaluate(path)


def test_garbled_plan(tmp_path):
    print("a garbled planned length fails")
    path = write_run(tmp_path / "dll.txt", decaying(-800.0, 0.6, 30), decaying(-800.0, 0.6, 30))
    path.with_name(dll.PLAN).write_text("run_ns = soon\n")
    with pytest.raises(WaveformError):
        dll.evaluate(path)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        dll.evaluate(tmp_path / "absent.txt")


def case_with_plan(tmp_path, name):
    path = tmp_path / "dll.txt"
    path.write_text((CASES / name).read_text())
    path.with_name(dll.PLAN).write_text(f"run_ns = {END * 1e-3:g}\n")
    return path


def test_missing_column(tmp_path):
    print("a waveform without the replica's columns fails")
    with pytest.raises(WaveformError, match="rep"):
        dll.evaluate(case_with_plan(tmp_path, "dll_no_replica.txt"))


def test_garbled_file(tmp_path):
    print("a waveform with a value that is no number fails")
    with pytest.raises(WaveformError):
        dll.evaluate(case_with_plan(tmp_path, "dll_garbled.txt"))


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert dll.main(["--waveform", str(tmp_path / "absent.txt")]) == 1
    assert "lock_ns" not in capsys.readouterr().out

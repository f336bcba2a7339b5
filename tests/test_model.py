"""Real-number model on hand-written tables, and the model bench's measures."""

from pathlib import Path
import shutil

import pytest

from ulurx import model_bench, model_measure, model_sim
from ulurx.model_measure import MeasureError, Outcome
from ulurx.model_sim import ModelError
from ulurx import model_stimulus as stimulus
from ulurx.model_stimulus import HALF, Plan, PlanError

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "model_small"
PERIOD = 2500.0
FIRST_RISE = 1000.0
DELAY0 = 1000.0
SKEW = 10.0
VREF16 = 0.2


# ------------------------------------------------------------------------------
# Model in Icarus

def clock(cycles, start=FIRST_RISE):
    rows = []
    for cycle in range(cycles):
        rows.append((start + cycle * PERIOD, "ckp", 1))
        rows.append((start + cycle * PERIOD + 0.5 * PERIOD, "ckp", 0))
    return rows


def ramp(rows, start, low, high, crossing, width=100.0, step=5.0):
    """A din edge sampled every step ps, through the middle of low and high at crossing."""
    count = int(round(width / step))
    for index in range(count + 1):
        share = index / count
        rows.append((crossing - 0.5 * width + share * width, "din", low + share * (high - low)))


def q1_instant(cycle, code=0):
    return FIRST_RISE + cycle * PERIOD + DELAY0 + 100.0 * code


def q2_instant(cycle, code=0):
    return q1_instant(cycle, code) + 0.5 * PERIOD + SKEW


def run_model(tmp_path, rows, tables=SMALL, offsets=(0.0, 0.0)):
    rows = [(0.0, "dcode", 0), (0.0, "vcode", 16), (0.0, "din", 0.0)] + rows
    print(f"test: model on {len(rows)} stimulus rows", flush=True)
    return model_sim.run(tmp_path / "model", tables, rows, offsets)


def edge_after(edges, name, start):
    found = model_sim.first_edge(edges[name], start, PERIOD)
    return None if found is None else (round(found[0] - start, 3), found[1])


def test_settled_data_uses_the_overdrive_table(tmp_path):
    # din settles 55 mV above vref, halfway from 10 to 100 mV on the overdrive axis
    rows = clock(4)
    ramp(rows, 0, 0.0, VREF16 + 0.055, 2000.0)
    edges = run_model(tmp_path, rows)
    assert edge_after(edges, "q1", q1_instant(1)) == (350.0, 1)
    assert edge_after(edges, "q2", q2_instant(0)) == (360.0, 1)


def test_crossing_before_the_flip_takes_the_new_level(tmp_path):
    # rising din 2 ps before the tail turn-on, between the rows at -40 and -1
    rows = clock(4)
    ramp(rows, 0, 0.0, 0.4, q1_instant(2) - 2.0)
    edges = run_model(tmp_path, rows)
    assert edge_after(edges, "q1", q1_instant(2)) == (pytest.approx(320 + 38 / 39 * 80, abs=1e-3), 1)


def test_crossing_after_the_flip_keeps_the_old_level(tmp_path):
    rows = clock(4)
    ramp(rows, 0, 0.0, 0.4, q1_instant(2) + 2.0)
    edges = run_model(tmp_path, rows)
    assert edge_after(edges, "q1", q1_instant(2)) is None
    assert edge_after(edges, "q1", q1_instant(3)) == (300.0, 1)


def test_hold_side_edge_uses_the_negative_entries(tmp_path):
    # q1 low, din falls 2 ps after the tail turn-on: q1 takes the high level before it
    rows = clock(5)
    ramp(rows, 0, 0.0, 0.4, q1_instant(2) - 700.0)
    ramp(rows, 0, 0.4, 0.0, q1_instant(2) + 2.0)
    edges = run_model(tmp_path, rows)
    assert edge_after(edges, "q1", q1_instant(2)) == (pytest.approx(400 - 1 / 39 * 80, abs=1e-3), 1)
    assert edge_after(edges, "q1", q1_instant(3)) == (340.0, 0)


def test_crossing_uses_the_falling_edge_flip_flop_instant(tmp_path):
    # q2 samples 10 ps (skew_ps) later than half a period after q1
    rows = clock(4)
    ramp(rows, 0, 0.0, 0.4, q2_instant(1) - 40.0)
    edges = run_model(tmp_path, rows)
    assert edge_after(edges, "q2", q2_instant(1)) == (330.0, 1)


def test_ckout_follows_both_instants(tmp_path):
    edges = run_model(tmp_path, clock(3))
    rises = [when for when, level in edges["ckout"] if level == 1]
    falls = [when for when, level in edges["ckout"] if level == 0 and when > 0]
    assert rises[:3] == [q1_instant(cycle) + 20.0 for cycle in range(3)]
    assert falls[:3] == [q2_instant(cycle) + 40.0 for cycle in range(3)]


def test_dcode_takes_effect_two_cycles_after_its_launch(tmp_path):
    rows = clock(8)
    launch = q1_instant(3) + 20.0
    rows.append((launch + 1.0, "dcode", 5))
    edges = run_model(tmp_path, rows)
    rises = [when for when, level in edges["ckout"] if level == 1]
    expected = [q1_instant(cycle, 5 if cycle >= 5 else 0) + 20.0 for cycle in range(8)]
    assert rises == expected
    falls = [when for when, level in edges["ckout"] if level == 0 and when > 0]
    assert falls[4] == q2_instant(4) + 40.0
    assert falls[5] == q2_instant(5, 5) + 40.0


@pytest.mark.parametrize("offset, level", [(0.0, 1), (10.0, 0)])
def test_offset_moves_the_threshold(tmp_path, offset, level):
    # din settles 5 mV above vref
    rows = clock(4)
    ramp(rows, 0, 0.0, VREF16 + 0.005, 2000.0)
    edges = run_model(tmp_path, rows, offsets=(offset, 0.0))
    q1 = edge_after(edges, "q1", q1_instant(2) - PERIOD)
    assert (q1 is not None and q1[1] == 1) == (level == 1)
    q2 = edge_after(edges, "q2", q2_instant(0))
    assert q2 is not None and q2[1] == 1


def test_vcode_moves_the_threshold(tmp_path):
    # din at 110 mV is above code 8 (100 mV) and below code 9 (112.5 mV)
    rows = clock(6)
    ramp(rows, 0, 0.0, 0.110, 2000.0)
    rows.append((q1_instant(2) + 1000.0, "vcode", 9))
    rows.append((0.0, "vcode", 8))
    edges = run_model(tmp_path, rows)
    assert edge_after(edges, "q1", q1_instant(1))[1] == 1
    assert edge_after(edges, "q1", q1_instant(3))[1] == 0


def copy_tables(tmp_path, replace=None, remove=None):
    folder = tmp_path / "tables"
    shutil.copytree(SMALL, folder)
    if remove:
        (folder / remove).unlink()
    for name, text in (replace or {}).items():
        (folder / name).write_text(text)
    return folder


def test_gap_between_the_parts_gives_no_edge_in_either_direction(tmp_path):
    # q1_rise has positive rows up to -1 and negative rows from 40 only, with a zero between
    skew = ("-300 300 340 310 350\n-40 320 360 330 370\n-1 400 440 410 450\n"
            "20 0 -440 -410 -450\n40 -320 -360 -330 -370\n150 -300 -340 -310 -350\n")
    tables = copy_tables(tmp_path, {"c2q_skew.tab": skew})
    rows = clock(6)
    ramp(rows, 0, 0.0, 0.4, q1_instant(2) + 10.0)
    ramp(rows, 0, 0.4, 0.0, q1_instant(3) - 1000.0)
    ramp(rows, 0, 0.0, 0.4, q1_instant(4) - 1000.0)
    ramp(rows, 0, 0.4, 0.0, q1_instant(4) + 10.0)
    edges = run_model(tmp_path, rows, tables)
    assert edge_after(edges, "q1", q1_instant(2)) is None
    assert edge_after(edges, "q1", q1_instant(4)) is None


@pytest.mark.parametrize("missing", ["vref.tab", "delay.tab", "timing.tab", "c2q_overdrive.tab",
                                     "c2q_skew.tab"])
def test_missing_table_is_fatal(tmp_path, missing):
    tables = copy_tables(tmp_path, remove=missing)
    with pytest.raises(ModelError):
        run_model(tmp_path, clock(2), tables)


@pytest.mark.parametrize("name, text", [
    ("vref.tab", "0 0\n1 12.5x\n"),
    ("delay.tab", "".join(f"{code} {1000 + code}\n" for code in range(15))),
    ("timing.tab", "vdd_v 1.2\nskew_ps 0\nckout_rise_ps 20\n"),
    ("c2q_overdrive.tab", "10 400 440 410 450\n5 300 340 310 350\n"),
    ("c2q_skew.tab", "-300 300 340 310\n150 -300 -340 -310 -350\n"),
    ("c2q_overdrive.tab", "10 400 0 410 450\n100 300 340 310 350\n"),
])
def test_garbled_table_is_fatal(tmp_path, name, text):
    tables = copy_tables(tmp_path, {name: text})
    with pytest.raises(ModelError):
        run_model(tmp_path, clock(2), tables)


def test_missing_tables_argument_is_fatal(tmp_path):
    with pytest.raises(ModelError):
        model_sim.run(tmp_path / "model", tmp_path / "none", [(0.0, "ckp", 0)])


# ------------------------------------------------------------------------------
# Stimulus plans

def test_chained_tests_share_slots_and_isolated_ones_do_not():
    plan = Plan((0.1e-9, 0.1e-9))
    first = plan.add(stimulus.Test(1, True, -50e-12, "after"))
    second = plan.add(stimulus.Test(1, False, -50e-12, "after"))
    third = plan.add(stimulus.Test(2, True, 20e-12, "after", isolate=True))
    start = stimulus.FIRST_SLOT
    assert (first.slot, second.slot, third.slot) == (start, start + 2, start + 5)
    assert plan.slot_levels()[start - 2:start + 6] == [0.0, 0.0, 0.4, 0.4, 0.0, 0.0, 0.0, 0.4]


def test_test_edge_crosses_its_threshold_at_the_skew():
    plan = Plan((0.1e-9, 0.12e-9))
    test = plan.add(stimulus.Test(2, False, 30e-12, "before"))
    start, before, after = [edge for edge in plan.edges((0.2, 0.25))
                            if edge[1] == 0.4 and edge[2] == 0.0][-1]
    crossing = start + (before - 0.25) / (before - after) * 100e-12
    assert crossing == pytest.approx(plan.instant(test.slot) + 30e-12, abs=1e-15)


def test_unknown_kind_is_refused():
    with pytest.raises(PlanError):
        Plan((0.1e-9, 0.1e-9)).add(stimulus.Test(1, True, 0.0, "sideways"))


# ------------------------------------------------------------------------------
# Measures on stand-in waveforms

def stand_in(instants, din_edges, q_edges, stop, vdd=1.2, flop=1):
    """Waveform columns with ideal 10 ps ramps at the given times (s)."""
    step = 1e-12
    time = [index * step for index in range(int(stop / step) + 1)]

    def trace(edges, low, high, start_high):
        values, level = [], high if start_high else low
        pending = sorted(edges)
        for when in time:
            value = level
            for at, rising in pending:
                if at - 5e-12 <= when <= at + 5e-12:
                    share = (when - at + 5e-12) / 10e-12
                    value = low + (high - low) * (share if rising else 1 - share)
            values.append(value)
            for at, rising in pending:
                if when > at + 5e-12:
                    level = high if rising else low
            pending = [(at, rising) for at, rising in pending if when <= at + 5e-12]
        return values

    columns = {"time": time}
    other = 2 if flop == 1 else 1
    columns[f"v(xdut.clk{flop})"] = trace([(when, False) for when in instants]
                                          + [(when + 1.25e-9, True) for when in instants],
                                          0.0, vdd, True)
    columns[f"v(xdut.clk{other})"] = trace([(when + 1.25e-9, False) for when in instants]
                                           + [(when + 2.5e-9, True) for when in instants],
                                           0.0, vdd, False)
    columns["v(din)"] = trace(din_edges, 0.0, 0.4, False)
    columns[f"v(q{flop})"] = trace(q_edges, 0.0, vdd, False)
    columns[f"v(q{other})"] = [0.0] * len(time)
    return columns


def simple_plan(skew):
    plan = Plan((0.1e-9, 0.1e-9))
    test = plan.add(stimulus.Test(1, True, skew, "after"))
    return plan, plan.instant(test.slot)


def test_measure_reads_skew_and_clock_to_q():
    plan, instant = simple_plan(-40e-12)
    columns = stand_in([instant], [(instant - 40e-12, True)], [(instant + 310e-12, True)],
                       plan.stop_time() + 0.1e-9)
    outcome = model_measure.measure(columns, plan, (0.2, 0.2), 1.2)[0]
    assert outcome.skew * 1e12 == pytest.approx(-40.0, abs=0.2)
    assert outcome.c2q * 1e12 == pytest.approx(310.0, abs=0.2)
    assert (outcome.prior, outcome.taken, outcome.after) == (0, 1, 1)
    assert outcome.entry_ps == pytest.approx(310.0, abs=0.2)


def test_measure_signs_an_edge_that_took_the_old_level():
    plan = Plan((0.1e-9, 0.1e-9))
    test = plan.add(stimulus.Test(1, False, 60e-12, "before"))
    instant = plan.instant(test.slot)
    din = [(plan.instant(test.slot - 1) + 0.8e-9, True), (instant + 60e-12, False)]
    columns = stand_in([instant], din, [(instant + 250e-12, True)], plan.stop_time() + 0.1e-9)
    outcome = model_measure.measure(columns, plan, (0.2, 0.2), 1.2)[0]
    assert outcome.skew * 1e12 == pytest.approx(60.0, abs=0.2)
    assert outcome.entry_ps == pytest.approx(-250.0, abs=0.2)
    assert outcome.column == 0


def test_measure_fails_on_a_run_cut_short():
    plan, instant = simple_plan(-40e-12)
    columns = stand_in([instant], [(instant - 40e-12, True)], [(instant + 310e-12, True)],
                       instant + 1e-9)
    with pytest.raises(MeasureError, match="stopped"):
        model_measure.measure(columns, plan, (0.2, 0.2), 1.2)


def test_measure_fails_without_the_test_edge():
    plan, instant = simple_plan(-40e-12)
    columns = stand_in([instant], [(instant - 600e-12, True)], [(instant + 310e-12, True)],
                       plan.stop_time() + 0.1e-9)
    with pytest.raises(MeasureError, match="does not cross"):
        model_measure.measure(columns, plan, (0.2, 0.2), 1.2)


def outcome(flop, prior, rising, skew_ps, c2q_ps, took_after, role="table"):
    item = stimulus.Test(flop, rising, skew_ps * 1e-12, "after", role)
    after = int(rising)
    taken = after if took_after else 1 - after
    return Outcome(item, 0.0, prior, taken, None if c2q_ps is None else c2q_ps * 1e-12,
                   skew_ps * 1e-12, after)


def test_skew_table_keeps_each_part_to_its_own_edges():
    # q1 rise: positive up to 10 ps, negative from 20 ps; q1 fall: the same from 15 ps
    outcomes = [outcome(1, 0, True, -100, 300, True), outcome(1, 0, True, 10, 360, True),
                outcome(1, 0, False, 20, 380, False), outcome(1, 0, False, 100, 310, False),
                outcome(1, 1, False, -100, 340, True), outcome(1, 1, False, 15, 400, True),
                outcome(1, 1, True, 16, 420, False), outcome(1, 1, True, 100, 350, False)]
    for flop_two in ((2, 0, True, -100, 1, True), (2, 0, False, 100, 1, False),
                     (2, 1, False, -100, 1, True), (2, 1, True, 100, 1, False)):
        outcomes.append(outcome(*flop_two))
    rows = {row[0]: row[1:] for row in model_measure.skew_table(outcomes)}
    assert rows[10.0][0] == pytest.approx(360.0)
    assert rows[15.0][0] == 0.0
    assert rows[16.0][0] == 0.0
    assert rows[20.0][0] == pytest.approx(-380.0)
    assert rows[10.0][1] == pytest.approx(340 + 110 / 115 * 60)
    assert rows[16.0][1] == pytest.approx(-420.0)
    assert rows[15.0][1] == pytest.approx(400.0)


def test_skew_table_needs_both_sides():
    outcomes = [outcome(flop, prior, True, -100, 300, True) for flop in (1, 2) for prior in (0, 1)]
    with pytest.raises(MeasureError, match="setup or the hold side"):
        model_measure.skew_table(outcomes)


def pair(c2q_ps, model_ps, column=0, moved=True):
    item = stimulus.Test(1 + column // 2, True, 0.0, "after", "compare")
    prior = column % 2
    taken = 1 - prior if moved else prior
    return (Outcome(item, 0.0, prior, taken, None if c2q_ps is None else c2q_ps * 1e-12, 0.0, 1),
            model_ps)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_difference_in_either_order(order):
    pairs = [pair(300.0, 310.0), pair(400.0, 372.0)]
    if order:
        pairs.reverse()
    worst, points, above, misses = model_bench.comparison_figures(pairs, [290.0] * 4)
    assert worst == pytest.approx(28.0)
    assert (points, above, misses) == (2, 1, 0)


def test_missing_edge_counts_as_a_miss():
    pairs = [pair(300.0, 305.0), pair(300.0, None), pair(None, 300.0)]
    worst, points, above, misses = model_bench.comparison_figures(pairs, [290.0] * 4)
    assert worst == pytest.approx(HALF * 1e12)
    assert (points, misses) == (3, 2)


def test_table_rows_garbled_or_missing_fail(tmp_path):
    (tmp_path / "bad.tab").write_text("# title\n1 2 x\n")
    with pytest.raises(MeasureError):
        model_measure.read_rows(tmp_path / "bad.tab", 3)
    with pytest.raises(MeasureError):
        model_measure.read_rows(tmp_path / "none.tab", 3)
    (tmp_path / "short.tab").write_text("1 2\n")
    with pytest.raises(MeasureError):
        model_measure.read_rows(tmp_path / "short.tab", 3)


def test_written_tables_load_in_the_model(tmp_path):
    vref = [code * 0.0125 for code in range(32)]
    delays = [1000.0 + 100 * code for code in range(16)]
    timing = {"skew_ps": 10.0, "ckout_rise_ps": 20.0, "ckout_fall_ps": 40.0}
    overdrive = [(10.0, 400.0, 440.0, 410.0, 450.0), (100.0, 300.0, 340.0, 310.0, 350.0)]
    skew = [tuple(float(value) for value in line.split())
            for line in (SMALL / "c2q_skew.tab").read_text().splitlines()
            if not line.startswith("#")]
    model_measure.write_tables(tmp_path / "written", ["test tables"], vref, delays, timing,
                               overdrive, skew, 1.2)
    rows = clock(4)
    ramp(rows, 0, 0.0, VREF16 + 0.055, 2000.0)
    edges = run_model(tmp_path, rows, tmp_path / "written")
    assert edge_after(edges, "q1", q1_instant(1)) == (350.0, 1)
    assert model_measure.read_rows(tmp_path / "written" / "c2q_skew.tab", 5)[0][0] == -300.0


# ------------------------------------------------------------------------------
# Delay per code on a stand-in clock path

def breakpoints(edges, low, high, start_high=False, ramp=20e-12):
    """Breakpoints of a trace with linear ramps centred on the given (time, rising) edges."""
    points = [(0.0, high if start_high else low)]
    for when, rising in sorted(edges):
        before, after = (low, high) if rising else (high, low)
        points += [(when - 0.5 * ramp, before), (when + 0.5 * ramp, after)]
    return points


def sampled(traces, stop):
    """Columns on the union of the traces' breakpoints."""
    from ulurx.waveform import value_at
    times = sorted({when for points in traces.values() for when, _ in points} | {0.0, stop})
    columns = {"time": times}
    for name, points in traces.items():
        xs, ys = [p[0] for p in points] + [stop], [p[1] for p in points] + [points[-1][1]]
        columns[name] = [value_at(xs, ys, when) for when in times]
    return columns


def line_stand_in(delays_ps, skew_ps=-4.0, rise_ps=23.0, fall_ps=44.0, skip=None, approach=()):
    """Clock path whose select register takes code n - 2 in cycle n, as the counter steps it.

    approach adds cycles at code 0 ahead of the others, with these delays, as a loop that
    is still locking gives them.
    """
    vdd, period, tail = 1.2, 2.5e-9, 110e-12
    ckp, ck_dl, clk1, clk2, ckout = [], [], [], [], []
    registers = [[] for _ in range(4)]
    codes = [0] * len(approach) + [min(15, max(0, cycle - 2)) for cycle in range(19)]
    if skip is not None:
        codes = [code if code != skip else skip - 1 for code in codes]
    for cycle, code in enumerate(codes):
        rise, fall = 1.5e-9 + cycle * period, 1.5e-9 + cycle * period + 0.5 * period
        delay = (approach[cycle] if cycle < len(approach) else delays_ps[code]) * 1e-12
        ckp += [(rise, True), (fall, False)]
        ck_dl += [(rise + delay - tail, True), (fall + delay - tail, False)]
        clk1 += [(rise + delay, False), (fall + delay, True)]
        clk2 += [(fall + delay + skew_ps * 1e-12, False), (rise + period + delay, True)]
        ckout += [(rise + delay + rise_ps * 1e-12, True),
                  (fall + delay + skew_ps * 1e-12 + fall_ps * 1e-12, False)]
        if cycle + 1 < len(codes):
            change = fall + delay - tail + 0.6e-9
            old, new = code ^ (code >> 1), codes[cycle + 1] ^ (codes[cycle + 1] >> 1)
            for bit in range(4):
                if (old >> bit & 1) != (new >> bit & 1):
                    registers[bit].append((change, bool(new >> bit & 1)))
    stop = 1.5e-9 + len(codes) * period + 4e-9
    traces = {"v(ckp)": breakpoints(ckp, 0.0, 0.4), "v(ck_dl)": breakpoints(ck_dl, 0.0, vdd),
              "v(xdut.clk1)": breakpoints(clk1, 0.0, vdd, True),
              "v(xdut.clk2)": breakpoints(clk2, 0.0, vdd), "v(ckout)": breakpoints(ckout, 0.0, vdd)}
    traces["v(ckn)"] = [(when, 0.4 - value) for when, value in traces["v(ckp)"]]
    for bit in range(4):
        traces[f"v(xdl.reg{bit})"] = breakpoints(registers[bit], 0.0, vdd)
    return sampled(traces, stop)


def test_delay_per_code_from_the_stand_in_line():
    delays = [1000.0 + 117.0 * code + (3.0 if code == 5 else 0.0) for code in range(16)]
    timing = model_measure.clock_timing(line_stand_in(delays), 1.2)
    assert timing["delays"] == pytest.approx(delays, abs=0.05)
    assert timing["skew_ps"] == pytest.approx(-4.0, abs=0.05)
    assert timing["ckout_rise_ps"] == pytest.approx(23.0, abs=0.05)
    assert timing["ckout_fall_ps"] == pytest.approx(44.0, abs=0.05)


def test_delay_is_followed_through_the_lock_wait():
    # The delay at code 0 grows by 1400 ps while the loop locks, more than half a period.
    approach = [600.0 + 200.0 * cycle for cycle in range(8)]
    delays = [2000.0 + 167.0 * code for code in range(16)]
    lock = 1.5e-9 + len(approach) * 2.5e-9
    timing = model_measure.clock_timing(line_stand_in(delays, approach=approach), 1.2, lock)
    assert timing["delays"] == pytest.approx(delays, abs=0.05)
    assert timing["skew_ps"] == pytest.approx(-4.0, abs=0.05)


def test_lock_wait_past_code_0_fails():
    delays = [1000.0 + 117.0 * code for code in range(16)]
    with pytest.raises(MeasureError, match="code 0"):
        model_measure.clock_timing(line_stand_in(delays), 1.2, 1.5e-9 + 4 * 2.5e-9)


def test_delay_run_without_a_code_fails():
    delays = [1000.0 + 117.0 * code for code in range(16)]
    with pytest.raises(MeasureError, match="code 9"):
        model_measure.clock_timing(line_stand_in(delays, skip=9), 1.2)


# ------------------------------------------------------------------------------
# Plots

def test_plots_from_a_run_folder(tmp_path):
    from ulurx import model_plots
    run = tmp_path / "run"
    shutil.copytree(SMALL, run / "tables")
    (run / "skew_points.txt").write_text("# column skew_ps entry_ps role\n"
                                         "q1_rise_ps -40 320 table\nq1_fall_ps 40 -360 table\n")
    (run / "comparison.txt").write_text("# flop prior din skew_ps transistor_ps model_ps\n"
                                        "1 0 rise -20.0 330.0 328.0\n2 1 fall 30.0 nan nan\n")
    assert model_plots.main(["--run", str(run), "--out", str(tmp_path / "png")]) == 0
    for name in ("c2q_overdrive.png", "c2q_skew.png"):
        size = (tmp_path / "png" / name).stat().st_size
        assert 1000 < size < 60000


def test_plots_without_a_comparison_fail(tmp_path):
    from ulurx import model_plots
    run = tmp_path / "run"
    shutil.copytree(SMALL, run / "tables")
    assert model_plots.main(["--run", str(run), "--out", str(tmp_path / "png")]) != 0


# ------------------------------------------------------------------------------
# Bench steps

def near(flop, prior, rising, skew_ps, took_after):
    item = stimulus.Test(flop, rising, skew_ps * 1e-12, "after", "near", isolate=True)
    after = int(rising)
    taken = after if took_after else 1 - after
    return Outcome(item, 0.0, prior, taken, 300e-12, skew_ps * 1e-12, after)


def test_near_comparisons_lie_between_table_edges():
    group = [near(1, 0, True, skew, True) for skew in (48.0, 50.5, 49.0, 50.0, 49.5)]
    lone = [near(2, 1, False, skew, True) for skew in (10.0, 11.0)]
    chosen = model_bench.near_comparisons(group + lone)
    assert sorted(round(outcome.skew * 1e12, 1) for outcome in chosen) == [49.0, 50.0]


def bracket_test(skew_ps, took_after, role="table", rising=True, flop=1):
    item = stimulus.Test(flop, rising, skew_ps * 1e-12, "after", role)
    after = int(rising)
    return Outcome(item, 0.0, 1 - after, after if took_after else 1 - after, None,
                   skew_ps * 1e-12, after)


def every_flip(tests):
    return [bracket_test(skew, took, role, rising, flop) for flop in (1, 2)
            for rising in (True, False) for skew, took, role in tests]


def test_decision_brackets_narrow_with_isolated_edges():
    coarse = model_bench.decision_brackets(every_flip([(30.0, True, "table"), (50.0, False, "table"),
                                                       (70.0, False, "table")]))
    assert coarse[(1, True)] == (30.0, 50.0)
    found = model_bench.decision_brackets(every_flip([(40.0, True, "bisect"), (45.0, False, "bisect"),
                                                      (44.0, False, "table")]), coarse)
    assert found[(2, False)] == (40.0, 45.0)


def test_decision_never_flipping_fails():
    with pytest.raises(model_bench.BenchError, match="never or always"):
        model_bench.decision_brackets(every_flip([(30.0, True, "table"), (70.0, True, "table")]))


def test_din_samples_keep_the_crossing():
    time = [0.0, 1e-9, 1.1e-9, 3e-9]
    din = [0.0, 0.0, 0.4, 0.4]
    samples = model_bench.din_samples(time, din)
    crossing = [when + (0.2 - volts) / (later - volts) * (after - when)
                for (when, volts), (after, later) in zip(samples, samples[1:]) if volts < 0.2 <= later]
    assert crossing == [pytest.approx(1050.0, abs=0.01)]
    assert all(later - when <= 1.0 for (when, _), (later, _) in zip(samples[1:-1], samples[2:-1])
               if 1000.0 < when < 1099.0)


def clock_columns(clk1_falls, clk2_falls, stop=12e-9):
    traces = {"v(xdut.clk1)": breakpoints([(when, False) for when in clk1_falls]
                                          + [(when + 1.25e-9, True) for when in clk1_falls], 0.0, 1.2, True),
              "v(xdut.clk2)": breakpoints([(when, False) for when in clk2_falls]
                                          + [(when + 1.25e-9, True) for when in clk2_falls], 0.0, 1.2, True),
              "v(din)": [(0.0, 0.0)]}
    return sampled(traces, stop)


def test_model_clock_puts_the_instants_on_the_tail_turn_ons():
    columns = clock_columns([1e-9, 3.5e-9], [2.26e-9, 4.76e-9])
    rows = model_bench.model_rows(columns, 1.2, 1000.0, 10.0)
    edges = [(round(when - model_bench.MODEL_SHIFT_PS, 3), level) for when, signal, level in rows
             if signal == "ckp"]
    assert edges == [(0.0, 1), (1250.0, 0), (2500.0, 1), (3750.0, 0)]


def test_model_clock_refuses_turn_ons_out_of_turn():
    columns = clock_columns([1e-9, 3.5e-9], [2.26e-9, 3e-9])
    with pytest.raises(model_bench.BenchError, match="alternate"):
        model_bench.model_rows(columns, 1.2, 1000.0, 10.0)


def test_recorded_typical_tables_load(tmp_path):
    # q1 takes din, which crossed 34 ps before its instant, with the recorded tables and offsets
    rows = clock(4)
    ramp(rows, 0, 0.0, 0.4, 2000.0)
    edges = run_model(tmp_path, rows, CASES / "model_tt", offsets=(3.19, 3.19))
    first = edge_after(edges, "q1", FIRST_RISE + 1033.65)
    assert first is not None and first[1] == 1

"""Clock-to-Q, delay and model tables from the model bench's waveforms."""

from dataclasses import dataclass
import math
from pathlib import Path

from ulurx import delay as delay_line
from ulurx.model_stimulus import HALF, Level, Test
from ulurx.waveform import WaveformError, crossings, value_at

COLUMNS = ("q1_rise_ps", "q1_fall_ps", "q2_rise_ps", "q2_fall_ps")
INSTANT_WINDOW = 0.3e-9
CROSSING_WINDOW = 0.2e-9
# q is read this long after the instant for the level that was taken, later than any
# clock-to-Q that counts and before the flip-flop's next instant
DECIDED = 2.0e-9
MERGE_PS = 0.01
FAR_SETUP_PS = -100.0


class MeasureError(Exception):
    pass


@dataclass
class Outcome:
    item: object
    instant: float
    prior: int
    taken: int
    c2q: float = None
    skew: float = None
    after: int = None

    @property
    def flop(self):
        return self.item.flop

    @property
    def moved(self):
        return self.taken != self.prior

    @property
    def column(self):
        """Skew-table column: q rises from a low flip-flop, falls from a high one."""
        return 2 * (self.flop - 1) + self.prior

    @property
    def entry_ps(self):
        """Signed clock-to-Q: positive where the level after the crossing was taken."""
        if self.c2q is None:
            return None
        size = self.c2q * 1e12
        return size if self.taken == self.after else -size


def node_names(flop):
    return f"v(xdut.clk{flop})", f"v(q{flop})"


def measure(columns, plan, thresholds, vdd):
    """Outcome of every test and level of plan in one sampler run."""
    time = columns["time"]
    half = 0.5 * vdd
    if time[-1] < plan.stop_time() - 1e-12:
        raise MeasureError(f"the run stopped at {time[-1] * 1e9:.3f} ns, "
                           f"before {plan.stop_time() * 1e9:.3f} ns")
    instants = {}
    for flop in (1, 2):
        clock, _ = node_names(flop)
        instants[flop] = crossings(time, columns[clock], half, rising=False)
        if not instants[flop]:
            raise MeasureError(f"clk{flop} never falls")
    din = columns["v(din)"]
    outcomes = []
    for item in plan.items:
        flop = item.flop
        _, output = node_names(flop)
        q = columns[output]

        # find the tail turn-on of the slot
        nominal = plan.instant(item.slot)
        instant = min(instants[flop], key=lambda when: abs(when - nominal))
        if abs(instant - nominal) > INSTANT_WINDOW:
            raise MeasureError(f"no clk{flop} fall within 300 ps of {nominal * 1e9:.3f} ns")

        # read q before the instant and once decided
        prior = int(value_at(time, q, instant - 10e-12) > half)
        taken = int(value_at(time, q, instant + DECIDED) > half)
        c2q = None
        if taken != prior:
            edges = [when for when in crossings(time, q, half, rising=bool(taken))
                     if instant < when < instant + HALF]
            if edges:
                c2q = edges[0] - instant
        outcome = Outcome(item, instant, prior, taken, c2q)

        # find the crossing of the flip-flop's threshold by the test edge
        if isinstance(item, Test):
            threshold = thresholds[flop - 1]
            expected = instant + item.skew
            found = [when for when in crossings(time, din, threshold, item.rising)
                     if abs(when - expected) < CROSSING_WINDOW]
            if not found:
                raise MeasureError(f"din does not cross {threshold * 1e3:.2f} mV within "
                                   f"200 ps of {expected * 1e9:.4f} ns")
            outcome.skew = min(found, key=lambda when: abs(when - expected)) - instant
            outcome.after = int(item.rising)
        outcomes.append(outcome)
    return outcomes


# ------------------------------------------------------------------------------
# Skew table

def column_points(outcomes):
    """(skew_ps, entry_ps) of every edge, per column, sorted by skew."""
    points = [[] for _ in COLUMNS]
    for outcome in outcomes:
        if isinstance(outcome.item, Test) and outcome.moved and outcome.c2q is not None:
            points[outcome.column].append((outcome.skew * 1e12, outcome.entry_ps))
    return [sorted(column) for column in points]


def interpolate(points, skew):
    """Linear in sorted (x, y) points, held beyond the ends."""
    if skew <= points[0][0]:
        return points[0][1]
    if skew >= points[-1][0]:
        return points[-1][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= skew <= x1:
            return y0 if x1 == x0 else y0 + (skew - x0) / (x1 - x0) * (y1 - y0)
    raise ValueError("points are not sorted")


def column_value(points, skew):
    """Entry of one column at skew, from that column's own edges.

    The positive edges hold up to the last of them and the negative ones from the first
    of them, as the model reads them. Where both hold, the part with the nearer edge is
    written; where neither does, the flip-flop makes no such edge and the entry is 0.
    """
    own = [entry for where, entry in points if abs(where - skew) <= MERGE_PS]
    if own:
        positive = [entry for entry in own if entry > 0]
        chosen = positive or own
        return sum(chosen) / len(chosen)
    positive = [point for point in points if point[1] > 0]
    negative = [point for point in points if point[1] < 0]
    use_positive = bool(positive) and skew <= positive[-1][0]
    use_negative = bool(negative) and skew >= negative[0][0]
    if use_positive and use_negative:
        nearest_positive = min(abs(where - skew) for where, _ in positive)
        nearest_negative = min(abs(where - skew) for where, _ in negative)
        use_negative = nearest_negative < nearest_positive
        use_positive = not use_negative
    if use_positive:
        return interpolate(positive, skew)
    if use_negative:
        return interpolate(negative, skew)
    return 0.0


def skew_table(outcomes):
    """Rows (skew_ps, q1_rise, q1_fall, q2_rise, q2_fall) at every measured skew."""
    points = column_points(outcomes)
    for name, column in zip(COLUMNS, points):
        if not any(entry > 0 for _, entry in column) or not any(entry < 0 for _, entry in column):
            raise MeasureError(f"{name} lacks edges on the setup or the hold side")
    skews = []
    for where in sorted(where for column in points for where, _ in column):
        if not skews or where - skews[-1] > MERGE_PS:
            skews.append(where)
    return [(skew,) + tuple(column_value(column, skew) for column in points) for skew in skews]


def optimum_ps(outcomes):
    """Mean clock-to-Q of each column far on the setup side, ps."""
    points = column_points(outcomes)
    optima = []
    for name, column in zip(COLUMNS, points):
        far = [entry for where, entry in column if where <= FAR_SETUP_PS and entry > 0]
        if not far:
            raise MeasureError(f"{name} has no edge 100 ps or more on the setup side")
        optima.append(sum(far) / len(far))
    return optima


# ------------------------------------------------------------------------------
# Overdrive table

def overdrive_table(outcomes, overdrives_mv):
    """Rows (overdrive_mv, q1_rise, q1_fall, q2_rise, q2_fall), ps, from settled levels.

    A level item carries its overdrive in role, as "overdrive:MV".
    """
    found = {}
    for outcome in outcomes:
        item = outcome.item
        if not isinstance(item, Level) or not item.role.startswith("overdrive:"):
            continue
        overdrive = float(item.role.split(":", 1)[1])
        if outcome.moved and outcome.c2q is not None:
            column = 2 * (item.flop - 1) + (0 if outcome.taken else 1)
            found[(overdrive, column)] = outcome.c2q * 1e12
    rows = []
    for overdrive in overdrives_mv:
        missing = [COLUMNS[column] for column in range(4) if (overdrive, column) not in found]
        if missing:
            raise MeasureError(f"no {', '.join(missing)} edge at {overdrive:g} mV overdrive")
        rows.append((overdrive,) + tuple(found[(overdrive, column)] for column in range(4)))
    return rows


# ------------------------------------------------------------------------------
# Delay per code and the clock timing of the sampler

def difference_crossings(time, plus, minus, rising):
    return crossings(time, [a - b for a, b in zip(plus, minus)], 0.0, rising)


def first_after(edges, start, window):
    found = [when for when in edges if start < when < start + window]
    if not found:
        raise MeasureError(f"no edge within {window * 1e12:.0f} ps after {start * 1e9:.3f} ns")
    return found[0]


def clock_timing(columns, vdd, lock=0.0):
    """Delay per code (ps, ckp crossing to the q1 tail turn-on) and the sampler's timing.

    Only phases that rise after the lock wait (s) are measured.
    """
    time = columns["time"]
    half = 0.5 * vdd
    clock_rises = difference_crossings(time, columns["v(ckp)"], columns["v(ckn)"], True)
    clock_falls = difference_crossings(time, columns["v(ckp)"], columns["v(ckn)"], False)
    rises = crossings(time, columns["v(ck_dl)"], half, rising=True)
    falls = crossings(time, columns["v(ck_dl)"], half, rising=False)
    clk1 = crossings(time, columns["v(xdut.clk1)"], half, rising=False)
    clk2 = crossings(time, columns["v(xdut.clk2)"], half, rising=False)
    out_rises = crossings(time, columns["v(ckout)"], half, rising=True)
    out_falls = crossings(time, columns["v(ckout)"], half, rising=False)
    if len(clock_rises) < 2 or not rises or not falls:
        raise MeasureError("ckp or ck_dl has too few edges")
    period = (clock_rises[-1] - clock_rises[0]) / (len(clock_rises) - 1)

    # pick the ck_dl phase of each code from the select register
    phases = delay_line.high_phases(rises, falls)
    bits = [columns[f"v(xdl.reg{bit})"] for bit in range(4)]
    try:
        chosen = delay_line.measured_phases(phases, delay_line.held_values(time, bits, half), lock)

        # The first ck_dl edge answers the first ckp edge, and each later delay is paired
        # with the ckp edge that keeps it nearest the one before, through the lock wait too.
        previous = delay_line.followed_delay(rises, clock_rises, chosen[0][0], period)
        previous_fall = delay_line.followed_delay(falls, clock_falls, chosen[0][1], period)
    except WaveformError as error:
        raise MeasureError(str(error)) from None
    delays, skews, ckout_rises, ckout_falls = [], [], [], []
    for rise, fall in chosen:
        turn_on1 = first_after(clk1, rise, 0.3e-9)
        turn_on2 = first_after(clk2, fall, 0.3e-9)
        try:
            previous = delay_line.paired_delay(turn_on1, clock_rises, previous, period)
            previous_fall = delay_line.paired_delay(turn_on2, clock_falls, previous_fall, period)
        except WaveformError as error:
            raise MeasureError(str(error)) from None
        delays.append(previous * 1e12)
        skews.append((previous_fall - previous) * 1e12)
        ckout_rises.append((first_after(out_rises, turn_on1, HALF) - turn_on1) * 1e12)
        ckout_falls.append((first_after(out_falls, turn_on2, HALF) - turn_on2) * 1e12)
    return {
        "delays": delays,
        "skew_ps": sum(skews) / len(skews),
        "skew_spread_ps": max(skews) - min(skews),
        "ckout_rise_ps": sum(ckout_rises) / len(ckout_rises),
        "ckout_fall_ps": sum(ckout_falls) / len(ckout_falls),
    }


# ------------------------------------------------------------------------------
# Table files

def write_rows(path, title, header, rows, digits=2):
    lines = [f"# {line}" for line in title] + [f"# {header}"]
    for row in rows:
        lines.append(" ".join(str(value) if isinstance(value, int) else f"{value:.{digits}f}"
                              for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_tables(folder, title, vref_volts, delays_ps, timing, overdrive_rows, skew_rows, vdd,
                 c2q_note=(), skew_note=()):
    """The model's five tables; the notes add title lines to the clock-to-Q tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_rows(folder / "vref.tab", title, "code vref_mv",
               [(code, volts * 1e3) for code, volts in enumerate(vref_volts)], 4)
    write_rows(folder / "delay.tab", title, "code delay_ps",
               [(code, value) for code, value in enumerate(delays_ps)])
    lines = [f"# {line}" for line in title] + ["# name value", f"vdd_v {vdd:.4f}"]
    lines += [f"{name} {timing[name]:.2f}" for name in ("skew_ps", "ckout_rise_ps", "ckout_fall_ps")]
    (folder / "timing.tab").write_text("\n".join(lines) + "\n")
    write_rows(folder / "c2q_overdrive.tab", list(title) + list(c2q_note),
               "overdrive_mv " + " ".join(COLUMNS), overdrive_rows)
    write_rows(folder / "c2q_skew.tab", list(title) + list(c2q_note) + list(skew_note),
               "skew_ps " + " ".join(COLUMNS), skew_rows)


def read_rows(path, width):
    """Numeric rows of a table file, every row width values wide."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: expected {width} values, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows

"""Self-checking bench of the test logic around the model, and its reset test."""

import argparse
from dataclasses import dataclass
import os
from pathlib import Path
import re
import subprocess
import sys

from ulurx import scan
from ulurx.scan import ROOT, UI_PS, ScanError

TABLES = ROOT / "tests" / "cases" / "model_tt"
RESET_BENCH = "tb/reset_tb.sv"

EDGE_PS = 100.0
WIDTH_LOW_MV = 0.0
WIDTH_HIGH_MV = 400.0

# Points this close to an edge of the closed region, or a level, may go either way
MARGIN_PS = 1.0
MARGIN_MV = 0.5

COLUMNS = ("q1_rise", "q1_fall", "q2_rise", "q2_fall")
NARROW_OFFSET_MV = 24.0
WIDE_OFFSET_LIMIT_MV = 150.0
WALK_CLEARANCE_PS = 250.0
OFFSET_MV = 8.0
FIGURE = re.compile(r"^unknown_outputs = ([0-9]+)$")


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def data_rows(path, columns):
    """Rows of a whitespace table with the given number of columns, comments left out."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"no table {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != columns:
            raise ScanError(f"{path}:{number}: garbled row: {line}")
        rows.append(fields)
    if not rows:
        raise ScanError(f"{path} has no rows")
    return rows


def read_timing(path):
    values = {}
    for name, value in data_rows(path, 2):
        try:
            values[name] = float(value)
        except ValueError:
            raise ScanError(f"{path}: garbled value of {name}: {value}") from None
    missing = [name for name in ("skew_ps",) if name not in values]
    if missing:
        raise ScanError(f"{path} lacks {', '.join(missing)}")
    return values


def skew_bounds(path):
    """Last skew with a positive entry and first skew with a negative one, per column.

    Near a crossing the model reads only the part of a column that makes an edge from the
    flip-flop's present state. The positive part (the level after the crossing) holds up to
    its last row and the negative part (the level before) from its first row, and outside
    its part the flip-flop holds. A part with no row never applies (None).
    """
    try:
        rows = [[float(field) for field in row] for row in data_rows(path, 5)]
    except ValueError:
        raise ScanError(f"{path}: a value is not a number") from None
    axis = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ScanError(f"{path} is not sorted by skew")
    bounds = {}
    for column, name in enumerate(COLUMNS, start=1):
        positive = [skew for skew, row in zip(axis, rows) if row[column] > 0]
        negative = [skew for skew, row in zip(axis, rows) if row[column] < 0]
        bounds[name] = (max(positive) if positive else None, min(negative) if negative else None)
    return bounds


class Reference:
    """Expected pass or fail of every code, from the tables and a case's set-up."""

    def __init__(self, folder):
        self.tables = scan.read_tables(folder)
        self.bounds = skew_bounds(Path(folder) / "c2q_skew.tab")
        self.skew_ps = read_timing(Path(folder) / "timing.tab")["skew_ps"]

    def zone(self, offsets, vcode=scan.WIDTH_VCODE, low_mv=WIDTH_LOW_MV, high_mv=WIDTH_HIGH_MV):
        """(start, stop) of q1 instants, less the mid-swing crossing, that give errors.

        A flip-flop takes the new bit when the skew from its instant to the crossing of its
        own threshold is within the part of the column that its present state selects. Its
        state is the bit that it took two bits earlier, which PRBS7 sets either way, so each
        edge gives two bounds on the instant. Between the lowest and the highest bound of both
        flip-flops and both edges, the bit taken depends on the data, and errors follow.
        """
        middle = 0.5 * (low_mv + high_mv)
        bounds = []
        for flop, offset in ((1, offsets[0]), (2, offsets[1])):
            shift = EDGE_PS * (self.tables.vref_mv[vcode] + offset - middle) / (high_mv - low_mv)
            lag = self.skew_ps if flop == 2 else 0.0
            for sign, before, after in ((1, "rise", "fall"), (-1, "fall", "rise")):
                last_positive = self.bounds[f"q{flop}_{before}"][0]
                first_negative = self.bounds[f"q{flop}_{after}"][1]
                for skew in (last_positive, first_negative):
                    if skew is None:
                        raise ScanError(f"column q{flop} has no part that makes an edge")
                    bounds.append(sign * shift - lag - skew)
        return min(bounds), max(bounds)

    def width_map(self, phase_ps, offsets):
        start, stop = self.zone(offsets)
        labels = []
        for code in range(scan.WIDTH_CODES):
            position = scan.instant_ps(self.tables, code, phase_ps)
            if start + MARGIN_PS < position < stop - MARGIN_PS:
                labels.append("F")
            elif position < start - MARGIN_PS or position > stop + MARGIN_PS:
                labels.append("P")
            else:
                labels.append("?")
        return "".join(labels)

    def height_map(self, offsets, low_mv=scan.HEIGHT_LOW_MV, high_mv=scan.HEIGHT_HIGH_MV):
        labels = []
        for vref in self.tables.vref_mv:
            thresholds = [vref + offset for offset in offsets]
            if all(low_mv + MARGIN_MV < level < high_mv - MARGIN_MV for level in thresholds):
                labels.append("P")
            elif any(level < low_mv - MARGIN_MV or level > high_mv + MARGIN_MV
                     for level in thresholds):
                labels.append("F")
            else:
                labels.append("?")
        return "".join(labels)

    def phase_at(self, code, position_ps):
        """Data phase that puts the code's instant at position_ps from the crossing."""
        return round((self.tables.delay_ps[code] - position_ps) % UI_PS, 3)


def disagreements(expected, frame):
    found = frame.map_text()
    return [code for code, (want, got) in enumerate(zip(expected, found))
            if want != "?" and want != got]


def edge_problems(frame):
    """Differences between the frame's edges and the runs of its own pass map."""
    want = scan.expected_runs(frame.passes)
    got = scan.frame_runs(frame)
    return [f"{name} {got[name]} where the map gives {want[name]}"
            for name in want if want[name] != got[name]]


@dataclass
class Outcome:
    name: str
    expected: str
    problems: list


class Bench:
    def __init__(self, program, tables, folder, reference):
        self.program = program
        self.tables = tables
        self.folder = Path(folder)
        self.reference = reference

    def run(self, name, scans, **settings):
        result = scan.simulate(self.program, self.tables, self.folder / name, name, scans,
                               **settings)
        problems = [f"bench: {line}" for line in result.errors]
        if result.figures["bench_errors"] and not result.errors:
            problems.append(f"bench: {result.figures['bench_errors']} bench errors")
        return result, problems

    def check_width(self, frame, phase_ps, offsets, label):
        return check_map(frame, self.reference.width_map(phase_ps, offsets), label)

    def check_height(self, frame, offsets, label):
        return check_map(frame, self.reference.height_map(offsets), label)


def check_map(frame, expected, label):
    """The frame's map against the expected one, and its edges against its own map."""
    problems = []
    wrong = disagreements(expected, frame)
    if wrong:
        problems.append(f"{label}: map {frame.map_text()}, expected {expected} (codes {wrong})")
    problems += [f"{label}: {text}" for text in edge_problems(frame)]
    return problems


def scan_case(bench, name, offsets):
    """Width scans over the data phase and a height scan, as the model bench runs them."""
    result = scan.mask(bench.program, bench.tables, bench.folder / name, offsets=offsets)
    problems = []
    for phase_ps, frame in sorted(result["width_frames"].items()):
        problems += bench.check_width(frame, phase_ps, offsets, f"phase {phase_ps:.3f} ps")
    problems += bench.check_height(result["height_frame"], offsets,
                                   f"height at dcode {result['height_dcode']}")

    # Closed region within the scan's own resolution
    start, stop = bench.reference.zone(offsets)
    window = UI_PS - (stop - start)
    if result["window_ps"] is not None:
        error = abs(result["window_ps"] - window)
        if error > result["window_resolution_ps"] + MARGIN_PS:
            problems.append(f"window {result['window_ps']:.2f} ps, expected {window:.2f} ps "
                            f"within {result['window_resolution_ps']:.2f} ps")
    height = max(offsets) - min(offsets)
    if result["height_mv"] is None:
        problems.append("no height found")
    elif abs(result["height_mv"] - height) > result["height_resolution_mv"]:
        problems.append(f"height {result['height_mv']:.2f} mV, expected {height:.2f} mV "
                        f"within {result['height_resolution_mv']:.2f} mV")
    found = "not found" if result["window_ps"] is None else f"{result['window_ps']:.2f} ps"
    log(f"{name}: window {found}, height {result['height_mv']} mV")
    return problems, window, result


def full_scan(bench):
    offsets = (0.0, 0.0)
    start, stop = bench.reference.zone(offsets)
    problems, window, _ = scan_case(bench, "full_scan", offsets)
    expected = (f"closed region {start:.1f} to {stop:.1f} ps, window {window:.1f} ps or no edge "
                f"when no code lands in it, height 0 mV, every map as the tables give")
    return Outcome("full_scan", expected, problems)


def narrow(bench):
    offsets = (NARROW_OFFSET_MV, -NARROW_OFFSET_MV)
    start, stop = bench.reference.zone(offsets)
    problems, window, result = scan_case(bench, "narrow", offsets)
    if not any(scan.edges_found(frame) for frame in result["width_frames"].values()):
        problems.append("no width scan found the closed region's edges")
    if stop - start >= bench.reference.tables.step_ps:
        problems.append(f"the set-up gives a closed region of {stop - start:.1f} ps, "
                        "not narrower than one step")
    expected = (f"offsets +/-{NARROW_OFFSET_MV:g} mV, closed region {start:.1f} to {stop:.1f} ps "
                f"({stop - start:.1f} ps), window {window:.1f} ps, every map as the tables give")
    return Outcome("narrow", expected, problems)


def straddle(bench):
    """The closed region on code 0, on code 15, and covering two codes one interval apart."""
    reference = bench.reference
    offsets = (NARROW_OFFSET_MV, -NARROW_OFFSET_MV)
    start, stop = reference.zone(offsets)
    centre = 0.5 * (start + stop)
    settings = [("low_end", reference.phase_at(0, centre), offsets),
                ("high_end", reference.phase_at(15, centre), offsets)]
    problems = []

    # Widen the region over the two codes whose instants lie closest on the interval
    positions = [reference.tables.delay_ps[code] % UI_PS for code in range(scan.WIDTH_CODES)]
    pairs = [(abs(scan.folded(positions[first] - positions[second])), first, second)
             for first in range(scan.WIDTH_CODES) for second in range(first + 1, scan.WIDTH_CODES)]
    separation, first, second = min(pairs)
    offset = (0.5 * separation + 10.0) * (WIDTH_HIGH_MV - WIDTH_LOW_MV) / EDGE_PS
    wide = (offset, -offset)
    if offset > WIDE_OFFSET_LIMIT_MV:
        problems.append(f"two_codes: the set-up needs {offset:.0f} mV of offset, over "
                        f"{WIDE_OFFSET_LIMIT_MV:g} mV")
    else:
        wide_start, wide_stop = reference.zone(wide)
        middle = scan.folded(positions[first]
                             + 0.5 * scan.folded(positions[second] - positions[first]))
        phase = round((middle - 0.5 * (wide_start + wide_stop)) % UI_PS, 3)
        settings.append(("two_codes", phase, wide))
        runs = scan.expected_runs([mark != "F" for mark in reference.width_map(phase, wide)])
        if runs["open_low"] is None or runs["open_high"] is None:
            problems.append(f"two_codes: the set-up gives no passing run bounded by failing "
                            f"codes ({reference.width_map(phase, wide)})")

    expected = []
    for label, phase_ps, setting in settings:
        result, trouble = bench.run(f"straddle_{label}", [("w", scan.WIDTH_VCODE)],
                                    phase_ps=phase_ps, offsets=setting)
        problems += [f"{label}: {text}" for text in trouble]
        problems += bench.check_width(result.frames[0], phase_ps, setting, label)
        expected.append(f"{label} at {phase_ps:.3f} ps with +/-{setting[0]:g} mV: "
                        f"{reference.width_map(phase_ps, setting)}")
    return Outcome("straddle", "; ".join(expected), problems)


def offset(bench):
    """Opposite offsets on the two flip-flops, whose Vref range differs from either alone."""
    reference = bench.reference
    both = (OFFSET_MV, -OFFSET_MV)
    code = scan.best_code(reference.tables, 0.0, 0.0)
    result, problems = bench.run("offset", [("h", code)], offsets=both)
    frame = result.frames[0]
    problems += bench.check_height(frame, both, "height")

    # The exact codes, and those of each flip-flop alone
    runs = {}
    for label, setting in (("both", both), ("q1", (OFFSET_MV, OFFSET_MV)),
                           ("q2", (-OFFSET_MV, -OFFSET_MV))):
        passes = [mark == "P" for mark in reference.height_map(setting)]
        runs[label] = scan.expected_runs(passes)
    want = (runs["both"]["open_low"], runs["both"]["open_high"])
    if frame.open != want:
        problems.append(f"passing Vref codes {frame.open}, expected {want}")
    for alone in ("q1", "q2"):
        if (runs[alone]["open_low"], runs[alone]["open_high"]) == want:
            problems.append(f"the set-up gives {alone} alone the same Vref codes as both")
    expected = (f"Vref codes {want[0]} to {want[1]} at dcode {code} "
                f"(q1 alone {runs['q1']['open_low']} to {runs['q1']['open_high']}, "
                f"q2 alone {runs['q2']['open_low']} to {runs['q2']['open_high']})")
    return Outcome("offset", expected, problems)


def all_zero(bench):
    result, problems = bench.run("all_zero", [("w", scan.WIDTH_VCODE)], pattern="zero")
    frame = result.frames[0]
    if any(frame.passes):
        problems.append(f"map {frame.map_text()}, expected every code to fail")
    if result.figures["locks"]:
        problems.append(f"the checker locked {result.figures['locks']} times")
    problems += edge_problems(frame)
    if frame.closed or frame.open or frame.closed_low_found or frame.open_low_found:
        problems.append("an edge is reported")
    return Outcome("all_zero", "no lock, every code fails, no edge", problems)


def stuck(bench):
    result, problems = bench.run("stuck", [("w", scan.WIDTH_VCODE)], stuck=True)
    frame = result.frames[0]
    if any(frame.passes):
        problems.append(f"map {frame.map_text()}, expected every code to fail")
    problems += edge_problems(frame)
    if frame.closed or frame.open or frame.closed_low_found or frame.open_low_found:
        problems.append("an edge is reported")
    return Outcome("stuck", "q1 and q2 held high: every code fails, no edge", problems)


def code_walk(bench):
    """Long walks of dcode between scans, each step checked at every ckout edge.

    The height scans sit at the highest and the lowest code whose instant lies at least
    WALK_CLEARANCE_PS from a data crossing, so that their maps are those of settled data.
    """
    phase_ps = 0.0
    tables = bench.reference.tables
    clear = [code for code in range(scan.WIDTH_CODES)
             if abs(scan.instant_ps(tables, code, phase_ps)) >= WALK_CLEARANCE_PS]
    if not clear:
        return Outcome("code_walk", "no code clear of the data crossings",
                       ["the set-up has no code to scan the height at"])
    high, low = max(clear), min(clear)
    plan = [("h", high), ("w", scan.WIDTH_VCODE), ("h", low)]
    result, problems = bench.run("code_walk", plan, phase_ps=phase_ps)
    finals = [high, scan.WIDTH_CODES - 1, low]
    steps = high + high + (scan.WIDTH_CODES - 1) + (scan.WIDTH_CODES - 1 - low)
    for index, ((mode, code), frame, final) in enumerate(zip(plan, result.frames, finals)):
        if frame.dcode != final:
            problems.append(f"scan {index} ended at dcode {frame.dcode}, expected {final}")
        if mode == "h":
            problems += bench.check_height(frame, (0.0, 0.0), f"scan {index}")
        else:
            problems += bench.check_width(frame, phase_ps, (0.0, 0.0), f"scan {index}")
    if result.figures["steps"] != steps:
        problems.append(f"dcode took {result.figures['steps']} steps, expected {steps}")
    return Outcome("code_walk", f"no step over one code, {steps} steps, final codes {finals}",
                   problems)


CASES = (full_scan, narrow, straddle, offset, all_zero, stuck, code_walk)


def compile_reset(folder, root=ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(root)
    sources = [root / RESET_BENCH] + [root / name for name in scan.RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ScanError(f"missing source {', '.join(missing)}")
    program = folder / "reset.vvp"
    completed = subprocess.run(["iverilog", "-g2012", "-o", str(program)]
                               + [str(path) for path in sources], capture_output=True, text=True)
    if completed.returncode != 0 or not program.is_file():
        raise ScanError(f"iverilog exits {completed.returncode}: "
                        f"{(completed.stdout + completed.stderr).strip()}")
    return program


def parse_reset(output):
    """unknown_outputs of the reset test; a missing or repeated line is an error."""
    values = [int(match.group(1)) for match in map(FIGURE.match, output.splitlines()) if match]
    if len(values) != 1:
        raise ScanError(f"reset test printed {len(values)} unknown_outputs lines, not one")
    return values[0]


def reset_test(folder, root=ROOT):
    program = compile_reset(folder, root)
    completed = subprocess.run(["vvp", "-n", str(program.resolve())], cwd=folder,
                               capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    (Path(folder) / "reset.log").write_text(output)
    if completed.returncode != 0:
        raise ScanError(f"reset test: vvp exits {completed.returncode}")
    return parse_reset(completed.stdout)


def run_folder(given):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "logic" / "bench"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test in Icarus.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/logic/bench)")
    parser.add_argument("--tables", default=str(TABLES), help="model tables of the bench")
    parser.add_argument("--model", help=f"model source (default: {scan.MODEL})")
    parser.add_argument("--standin", action="store_true",
                        help="use the bench's behavioural stand-in in place of the model")
    parser.add_argument("--case", action="append", choices=[case.__name__ for case in CASES],
                        help="run only this case (repeatable)")
    args = parser.parse_args(argv)
    folder = run_folder(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        log(f"reset test in {folder}")
        unknown = reset_test(folder / "reset")
        log(f"compiling the logic bench ({'stand-in' if args.standin else 'model'})")
        program = scan.compile_bench(folder, model=args.model, standin=args.standin)
        reference = Reference(args.tables)
        bench = Bench(program, args.tables, folder, reference)
        outcomes = []
        for case in CASES:
            if args.case and case.__name__ not in args.case:
                continue
            log(f"case {case.__name__}")
            outcomes.append(case(bench))
    except ScanError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = 0
    for outcome in outcomes:
        verdict = "miss" if outcome.problems else "pass"
        failures += bool(outcome.problems)
        print(f"case {outcome.name}: {verdict} (expected {outcome.expected})")
        for problem in outcome.problems:
            print(f"  {problem}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

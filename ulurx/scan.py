"""Mask scan of the test logic on the macro model."""

import argparse
from dataclasses import dataclass, field
import math
from pathlib import Path
import re
import subprocess
import sys

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/prbs7_check.sv", "rtl/mask_scan.sv", "rtl/ulurx_test.sv")
BENCH = "tb/logic_tb.sv"
MODEL = "model/ulurx_model.sv"
STANDIN = "tb/standin.sv"

UI_PS = 1250.0
FRAME_BITS = 62
WIDTH_CODES = 16
HEIGHT_CODES = 32
WIDTH_VCODE = 16
HEIGHT_LOW_MV = 56.25
HEIGHT_HIGH_MV = 293.75

# Data phases per delay step, coarse and then fine if the coarse pass finds no failing code
COARSE_SHARES = 8
FINE_SHARES = 32

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$")
SCAN_LINE = re.compile(r"^scan ([0-9]+) mode=([wh]) code=([0-9]+) dcode=([0-9]+) frame=([01]+)$")
SUMMARY = ("steps", "locks", "cycles", "bench_errors")


class ScanError(Exception):
    pass


def log(message):
    print(f"scan: {message}", file=sys.stderr, flush=True)


@dataclass
class Tables:
    folder: Path
    delay_ps: list
    vref_mv: list

    @property
    def step_ps(self):
        return (self.delay_ps[-1] - self.delay_ps[0]) / (len(self.delay_ps) - 1)


def read_code_table(path, rows):
    """Values of a 'code value' table with exactly rows rows, codes in order."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"no table {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            code, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ScanError(f"{path}:{number}: garbled row: {line}") from None
        if len(fields) != 2 or code != len(values) or not math.isfinite(value):
            raise ScanError(f"{path}:{number}: garbled row: {line}")
        values.append(value)
    if len(values) != rows:
        raise ScanError(f"{path} has {len(values)} rows, not {rows}")
    return values


def read_tables(folder):
    folder = Path(folder)
    return Tables(folder, read_code_table(folder / "delay.tab", WIDTH_CODES),
                  read_code_table(folder / "vref.tab", HEIGHT_CODES))


@dataclass
class Frame:
    height: bool
    code: int
    closed_low_found: bool
    closed_high_found: bool
    closed_low: int
    closed_high: int
    open_low_found: bool
    open_high_found: bool
    open_low: int
    open_high: int
    passes: list
    dcode: int = None

    @property
    def closed(self):
        """(first, last) failing code of a run bounded by passing codes, or None."""
        if self.closed_low_found and self.closed_high_found:
            return self.closed_low, self.closed_high
        return None

    @property
    def open(self):
        """(first, last) passing code of a run bounded by failing codes, or None."""
        if self.open_low_found and self.open_high_found:
            return self.open_low, self.open_high
        return None

    def map_text(self):
        return "".join("P" if passed else "F" for passed in self.passes)


def field_value(bits, start, width):
    return sum(int(bits[start + index]) << index for index in range(width))


def decode_frame(bits):
    """Fields of a serial frame given as '0'/'1' characters, first bit first."""
    if len(bits) != FRAME_BITS or set(bits) - {"0", "1"}:
        raise ScanError(f"frame of {len(bits)} bits is not {FRAME_BITS} bits of 0 and 1")
    height = bits[0] == "1"
    codes = HEIGHT_CODES if height else WIDTH_CODES
    passes = [bits[30 + code] == "1" for code in range(32)]
    if not height and any(passes[WIDTH_CODES:]):
        raise ScanError("a width frame has pass bits above code 15")
    return Frame(
        height=height,
        code=field_value(bits, 1, 5),
        closed_low_found=bits[6] == "1",
        closed_high_found=bits[7] == "1",
        closed_low=field_value(bits, 8, 5),
        closed_high=field_value(bits, 13, 5),
        open_low_found=bits[18] == "1",
        open_high_found=bits[19] == "1",
        open_low=field_value(bits, 20, 5),
        open_high=field_value(bits, 25, 5),
        passes=passes[:codes],
    )


def expected_runs(passes):
    """Edges that the controller must report for a pass map, as a frame's fields."""
    runs = {"closed_low": None, "closed_high": None, "open_low": None, "open_high": None}
    for position in range(len(passes) - 1):
        here, there = passes[position], passes[position + 1]
        if here and not there:
            if runs["closed_low"] is None:
                runs["closed_low"] = position + 1
            if runs["open_low"] is not None and runs["open_high"] is None:
                runs["open_high"] = position
        if not here and there:
            if runs["open_low"] is None:
                runs["open_low"] = position + 1
            if runs["closed_low"] is not None and runs["closed_high"] is None:
                runs["closed_high"] = position
    return runs


def frame_runs(frame):
    """The frame's edges in the form of expected_runs, a flagged edge as None."""
    return {
        "closed_low": frame.closed_low if frame.closed_low_found else None,
        "closed_high": frame.closed_high if frame.closed_high_found else None,
        "open_low": frame.open_low if frame.open_low_found else None,
        "open_high": frame.open_high if frame.open_high_found else None,
    }


@dataclass
class Run:
    frames: list
    figures: dict
    errors: list = field(default_factory=list)
    log: str = ""


def compile_bench(folder, model=None, standin=False, root=ROOT):
    """Build the logic bench in folder; the model file is checked to exist first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(root)
    sources = [root / BENCH, root / (STANDIN if standin else (model or MODEL))]
    sources += [root / name for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ScanError(f"missing source {', '.join(missing)}")
    program = folder / ("logic_standin.vvp" if standin else "logic.vvp")
    command = ["iverilog", "-g2012", "-o", str(program)]
    if standin:
        command.append("-DSTANDIN")
    command += [str(path) for path in sources]
    completed = subprocess.run(command, capture_output=True, text=True)
    if completed.returncode != 0 or not program.is_file():
        raise ScanError(f"iverilog exits {completed.returncode}: "
                        f"{(completed.stdout + completed.stderr).strip()}")
    return program


def parse_run(output, scans):
    """Frames and summary figures of a bench run's output; a missing line is an error."""
    frames, figures, errors = {}, {}, []
    for line in output.splitlines():
        line = line.strip()
        match = SCAN_LINE.match(line)
        if match:
            index = int(match.group(1))
            frame = decode_frame(match.group(5))
            frame.dcode = int(match.group(4))
            if frame.height != (match.group(2) == "h"):
                raise ScanError(f"scan {index} was a {match.group(2)} scan but its frame says otherwise")
            frames[index] = frame
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in SUMMARY:
            figures[match.group(1)] = int(match.group(2))
            continue
        if line.startswith("error:"):
            errors.append(line)
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise ScanError(f"bench output lacks {', '.join(missing)}")
    if sorted(frames) != list(range(scans)):
        raise ScanError(f"bench output has frames of scans {sorted(frames)}, not 0 to {scans - 1}")
    return [frames[index] for index in range(scans)], figures, errors


def simulate(program, tables, folder, name, scans, phase_ps=0.0, offsets=(0.0, 0.0),
             pattern="prbs", stuck=False):
    """One run of the logic bench; scans is a list of ('w', vcode) or ('h', dcode)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(Path(program).resolve()), f"+tables={Path(tables).resolve()}",
               f"+phase_ps={phase_ps:.3f}", f"+offset1_mv={offsets[0]:.3f}",
               f"+offset2_mv={offsets[1]:.3f}", f"+pattern={pattern}", f"+scans={len(scans)}"]
    for index, (mode, code) in enumerate(scans):
        command += [f"+mode{index}={mode}", f"+code{index}={code}"]
    if stuck:
        command.append("+stuck")
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(output)
    if completed.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-3:])
        raise ScanError(f"{name}: vvp exits {completed.returncode}: {tail}")
    frames, figures, errors = parse_run(completed.stdout, len(scans))
    return Run(frames, figures, errors, output)


def folded(position_ps):
    """A position in ps, folded into one unit interval about the data crossing."""
    return (position_ps + 0.5 * UI_PS) % UI_PS - 0.5 * UI_PS


def instant_ps(tables, code, phase_ps):
    """q1 instant of a code less the nearest mid-swing data crossing, one interval folded."""
    return folded(tables.delay_ps[code] - phase_ps)


def map_points(tables, frame, phase_ps):
    """(position, passed) of every code of a width frame's pass map."""
    return [(instant_ps(tables, code, phase_ps), passed) for code, passed in enumerate(frame.passes)]


def edges_found(frame):
    return frame.closed is not None or frame.open is not None


def closed_region(points):
    """Closed region on the unit interval from (position, passed) points.

    Returns (start, stop, width, resolution) in ps, each edge put midway between its
    outermost failing point and the passing point beyond it, or None when no point fails.
    """
    failing = sorted(position % UI_PS for position, passed in points if not passed)
    passing = sorted(position % UI_PS for position, passed in points if passed)
    if not failing:
        return None
    if not passing:
        raise ScanError("every reported point fails, so the closed region has no edge")

    # Take the failing cluster as the circle less the widest gap between failing points
    gaps = [(failing[(index + 1) % len(failing)] - failing[index]) % UI_PS
            for index in range(len(failing))]
    widest = max(range(len(failing)), key=lambda index: gaps[index])
    first = failing[(widest + 1) % len(failing)]
    span = UI_PS - gaps[widest] if len(failing) > 1 else 0.0
    inside = [position for position in passing if (position - first) % UI_PS <= span]
    if inside:
        raise ScanError(f"a passing point at {inside[0]:.1f} ps lies inside the failing run")

    # Bracket each edge by the nearest passing point beyond it
    after = min((position - first - span) % UI_PS for position in passing)
    before = min((first - position) % UI_PS for position in passing)
    width = span + 0.5 * (after + before)
    return first - 0.5 * before, first + span + 0.5 * after, width, 0.5 * (after + before)


def phases(tables, shares, skip=()):
    step = tables.step_ps
    values = [round(index * step / shares, 3) for index in range(shares + 1)]
    return [value for value in values if value not in skip]


def best_code(tables, phase_ps, centre_ps):
    """Code whose instant lies farthest from centre_ps, one interval folded."""
    return max(range(WIDTH_CODES),
               key=lambda code: abs(folded(instant_ps(tables, code, phase_ps) - centre_ps)))


def height_range(tables, frame):
    """(passing Vref range, resolution) in mV from a height frame, or None."""
    run = frame.open
    if run is None:
        return None
    low, high = run
    vref = tables.vref_mv
    bottom = 0.5 * (vref[low - 1] + vref[low])
    top = 0.5 * (vref[high] + vref[high + 1])
    resolution = 0.5 * ((vref[low] - vref[low - 1]) + (vref[high + 1] - vref[high]))
    return top - bottom, resolution


def write_shmoo(path, width, height, height_code, height_phase, tables):
    lines = ["# Written by ulurx.scan: pass (P) or fail (F) of every code of the mask scan",
             "# width scans at vcode 16, 0 to 400 mV, one row per data phase",
             "# phase_ps codes_0_to_15"]
    for phase_ps, frame in sorted(width.items()):
        lines.append(f"{phase_ps:9.3f} {frame.map_text()}")
    lines.append(f"# height scan at dcode {height_code}, phase {height_phase:.3f} ps, "
                 f"{HEIGHT_LOW_MV} to {HEIGHT_HIGH_MV} mV")
    lines.append("# vcode vref_mv result")
    for code, passed in enumerate(height.passes):
        lines.append(f"{code:2d} {tables.vref_mv[code]:8.3f} {'P' if passed else 'F'}")
    Path(path).write_text("\n".join(lines) + "\n")


def width_scans(program, tables, folder, phase_list, offsets=(0.0, 0.0)):
    frames = {}
    for phase_ps in phase_list:
        run = simulate(program, tables.folder, folder, f"width_{phase_ps:.3f}",
                       [("w", WIDTH_VCODE)], phase_ps=phase_ps, offsets=offsets)
        if run.figures["bench_errors"] or run.errors:
            raise ScanError(f"width scan at {phase_ps:.3f} ps: {'; '.join(run.errors)}")
        frames[phase_ps] = run.frames[0]
        log(f"phase {phase_ps:8.3f} ps: {run.frames[0].map_text()}")
    return frames


def mask(program, tables_dir, out_dir, offsets=(0.0, 0.0)):
    """Width scans over the data phase, then a height scan at the best code."""
    tables = read_tables(tables_dir)
    out_dir = Path(out_dir)
    log(f"tables from {tables_dir}, mean step {tables.step_ps:.1f} ps")

    # Step the data phase across one delay step, finer if no edge is found
    width = width_scans(program, tables, out_dir, phases(tables, COARSE_SHARES), offsets)
    resolution_step = tables.step_ps / COARSE_SHARES
    if not any(edges_found(frame) for frame in width.values()):
        log("no edge found at the coarse phase step, scanning finer")
        width.update(width_scans(program, tables, out_dir,
                                 phases(tables, FINE_SHARES, skip=width), offsets))
        resolution_step = tables.step_ps / FINE_SHARES

    # Place the closed region from the pass maps once some scan has found its edges
    region = None
    if any(edges_found(frame) for frame in width.values()):
        points = [point for phase_ps, frame in width.items()
                  for point in map_points(tables, frame, phase_ps)]
        region = closed_region(points)

    # Scan the height where the instant lies farthest from the closed region
    height_phase = min(width)
    if region is None:
        log(f"no edge found down to a phase step of {resolution_step:.2f} ps; "
            "the height code is taken from the data phase alone")
        centre = 0.0
    else:
        centre = 0.5 * (region[0] + region[1])
    code = best_code(tables, height_phase, centre)
    run = simulate(program, tables.folder, out_dir, "height", [("h", code)],
                   phase_ps=height_phase, offsets=offsets)
    if run.figures["bench_errors"] or run.errors:
        raise ScanError(f"height scan: {'; '.join(run.errors)}")
    height = run.frames[0]
    log(f"height at dcode {code}: {height.map_text()}")
    write_shmoo(out_dir / "shmoo.txt", width, height, code, height_phase, tables)

    result = {"window_ps": None, "window_resolution_ps": None,
              "height_mv": None, "height_resolution_mv": None,
              "height_dcode": code, "height_phase_ps": height_phase,
              "width_frames": width, "height_frame": height}
    if region is not None:
        result["window_ps"] = UI_PS - region[2]
        result["window_resolution_ps"] = region[3]
        result["closed_start_ps"] = region[0]
        result["closed_stop_ps"] = region[1]
    passing = height_range(tables, height)
    if passing is not None:
        result["height_mv"] = (HEIGHT_HIGH_MV - HEIGHT_LOW_MV) - passing[0]
        result["height_resolution_mv"] = passing[1]
    else:
        log("the height scan found no passing Vref run bounded by failing codes")
    return result


FIGURES = ("window_ps", "window_resolution_ps", "height_mv", "height_resolution_mv")


def run(tables_dir, out_dir, model=None, standin=False, offsets_mv=(0.0, 0.0)):
    """Mask scan on the model; a figure that the scan could not find is None."""
    out_dir = Path(out_dir)
    program = compile_bench(out_dir, model=model, standin=standin)
    result = mask(program, tables_dir, out_dir, offsets=tuple(offsets_mv))
    for name in FIGURES:
        if result[name] is None:
            print(f"scan: {name} not found", flush=True)
        else:
            # print a zero without its sign
            print(f"{name} = {result[name] + 0.0:.2f}".replace("-0.00", "0.00"), flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mask scan of the test logic on the model.")
    parser.add_argument("--tables", required=True, help="folder of the model's tables")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--model", help=f"model source (default: {MODEL})")
    parser.add_argument("--standin", action="store_true", help="use the bench's behavioural stand-in")
    args = parser.parse_args(argv)
    try:
        result = run(args.tables, args.out, model=args.model, standin=args.standin)
    except ScanError as error:
        print(f"scan: {error}", file=sys.stderr)
        return 1
    return 0 if all(result[name] is not None for name in FIGURES) else 1


if __name__ == "__main__":
    sys.exit(main())

"""Drift of the clock delay with supply and temperature."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
from pathlib import Path
import re
import subprocess
import sys

from ulurx import delay
from ulurx.plots import delay_per_code
from ulurx.waveform import WaveformError

UNIT_INTERVAL_PS = 1250
MARGIN_PS = 200
FOLDER = re.compile(r"^tt_(vdd|temp)_(-?[0-9.]+)$")
ROOT = Path(__file__).resolve().parent.parent
DELAY_DECK = ROOT / "benches" / "delay.sp"
CODES_FILE = ROOT / "benches" / "receive_codes.inc"
LOW_SUPPLY = 1.08
HIGH_SUPPLY = 1.32


class DriftError(Exception):
    pass


def log(message):
    print(f"drift: {message}", file=sys.stderr, flush=True)


def read_sweep(spec_folder, name):
    """{setting: delays per code} of the delay runs of one --at sweep."""
    sweep = {}
    root = Path(spec_folder) / "delay"
    if not root.is_dir():
        raise ValueError(f"no delay runs under {spec_folder}")
    for folder in sorted(root.iterdir()):
        match = FOLDER.match(folder.name)
        if match and match[1] == name:
            sweep[float(match[2])] = delay_per_code(folder / "post.log")
    if len(sweep) < 2:
        raise ValueError(f"fewer than two {name} settings under {root}")
    return dict(sorted(sweep.items()))


def slope(sweep, code):
    """Least-squares slope of the delay at one code against the setting."""
    points = [(setting, delays[code]) for setting, delays in sweep.items()]
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("the settings of a sweep are all equal")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def steepest(sweep, code):
    """Largest slope magnitude between neighbouring settings, with its sign."""
    settings = list(sweep)
    slopes = [(sweep[high][code] - sweep[low][code]) / (high - low) for low, high in zip(settings, settings[1:])]
    return max(slopes, key=abs)


def allowed_drift_ps(step_ps):
    """How far a centred instant may move before it comes within the margin of a crossing."""
    return UNIT_INTERVAL_PS / 2 - MARGIN_PS - step_ps / 2


# ------------------------------------------------------------------------------
# Drift bench: the delay bench at the two ends of the supply range

def receive_code(path=CODES_FILE, name="aligned_code"):
    """Delay code of the edge-aligned receive run, from the receive benches' code file."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"no code file {path}")
    found = re.findall(rf"(?<![A-Za-z0-9_]){name}\s*=\s*([^\s]+)", path.read_text())
    if len(found) != 1:
        raise DriftError(f"{path} sets {name} {len(found)} times, not once")
    if not re.fullmatch(r"[0-9]+", found[0]) or int(found[0]) not in delay.CODES:
        raise DriftError(f"{path}: {name} = {found[0]} is no delay code")
    return int(found[0])


def supply_deck(text, header, netlist, vdd):
    """The delay bench on the sign-off's header and netlist, at supply vdd."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DriftError("the delay bench has no title line")
    body = [line for line in lines[1:] if not line.lower().startswith(".include cells/")]

    # Point the bench's own includes at the project, since the deck runs in its own folder
    body = [f".include {ROOT / line.split(None, 1)[1]}" if line.lower().startswith(".include benches/") else line
            for line in body]
    head = [f"{lines[0]} at {vdd:g} V", f".include {Path(header).resolve()}",
            f".include {Path(netlist).resolve()}", f".param vdd={vdd:g}"]
    return "\n".join(head + body) + "\n"


def run_supply(folder, header, netlist, vdd):
    """Run the delay bench at one supply in its own folder and measure it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "delay.sp").write_text(supply_deck(DELAY_DECK.read_text(), header, netlist, vdd))
    log(f"running the delay bench at {vdd:g} V in {folder}")
    try:
        completed = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise DriftError("ngspice is not installed") from None
    (folder / "delay.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise DriftError(f"ngspice exited with {completed.returncode} at {vdd:g} V, see {folder / 'delay.log'}")
    try:
        return delay.evaluate(folder / delay.WAVEFORM)
    except WaveformError as error:
        raise DriftError(f"at {vdd:g} V: {error}") from None


def supply_figures(low, high, code, low_vdd=LOW_SUPPLY, high_vdd=HIGH_SUPPLY):
    """Instant drift (ps/mV) at one code and step change (%) between two delay runs."""
    span_mv = (high_vdd - low_vdd) * 1e3
    if span_mv <= 0:
        raise DriftError("the high supply is not above the low one")
    for name, run in (("low", low), ("high", high)):
        if run["mean_step_ps"] <= 0:
            raise DriftError(f"the mean step at the {name} supply is {run['mean_step_ps']:.1f} ps")
    instant = abs(high["instants"][code] - low["instants"][code]) / span_mv
    step = abs(low["mean_step_ps"] / high["mean_step_ps"] - 1) * 100
    return instant, step


def bench(folder, header, netlist):
    code = receive_code()

    # Run both supplies at once, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_supply, Path(folder) / f"vdd_{vdd:g}", header, netlist, vdd)
                for vdd in (LOW_SUPPLY, HIGH_SUPPLY)]
        low, high = (run.result() for run in runs)
    instant, step = supply_figures(low, high, code)
    return code, low, high, instant, step


def bench_main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        log(f"{', '.join(missing)} not set")
        return 1
    try:
        code, low, high, instant, step = bench(*(os.environ[name] for name in names))
    except (DriftError, OSError) as error:
        log(str(error))
        return 1
    for label, run in (("1v08", low), ("1v32", high)):
        print(f"instant_code_{code}_{label}_ps = {run['instants'][code]:.2f}")
        print(f"mean_step_{label}_ps = {run['mean_step_ps']:.2f}")
    print(f"instant_ps_per_mv = {instant:.4f}")
    print(f"step_change_pct = {step:.3f}")
    return 0


# ------------------------------------------------------------------------------
# Sweeps outside CI

def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay drift against supply and temperature.")
    parser.add_argument("--bench", action="store_true",
                        help="run the drift bench in $SIGNOFF_DIR (the sign-off's command)")
    parser.add_argument("--supply", default="build/drift/vdd/spec", help="spec folder of the vdd sweep")
    parser.add_argument("--temperature", default="build/drift/temp/spec", help="spec folder of the temp sweep")
    parser.add_argument("--codes", default="7,12")
    args = parser.parse_args(argv)
    if args.bench:
        return bench_main()
    try:
        codes = [int(code) for code in args.codes.split(",")]
        supply = read_sweep(args.supply, "vdd")
        temperature = read_sweep(args.temperature, "temp")
    except (OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    # print the delay table of each sweep
    for label, sweep, unit in (("vdd", supply, "V"), ("temp", temperature, "C")):
        for setting, delays in sweep.items():
            row = " ".join(f"code{code} {delays[code]:.1f}" for code in codes)
            print(f"drift: {label} {setting:g} {unit}: {row} ps", flush=True)

    # slopes and the allowed change at each code
    for code in codes:
        steps = [later[code] - later[code - 1] for later in supply.values()] if code else [0]
        step = max(steps)
        per_mv = slope(supply, code) / 1000
        per_c = slope(temperature, code)
        worst_mv = steepest(supply, code) / 1000
        worst_c = steepest(temperature, code)
        allowed = allowed_drift_ps(step)
        print(f"code_{code}_ps_per_mv = {per_mv:.3f}")
        print(f"code_{code}_steepest_ps_per_mv = {worst_mv:.3f}")
        print(f"code_{code}_ps_per_c = {per_c:.3f}")
        print(f"code_{code}_steepest_ps_per_c = {worst_c:.3f}")
        print(f"code_{code}_allowed_drift_ps = {allowed:.0f}")

        # windows on the steepest slope, since the line is not straight
        print(f"code_{code}_supply_window_mv = {allowed / abs(worst_mv):.0f}")
        print(f"code_{code}_temperature_window_c = {allowed / abs(worst_c):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

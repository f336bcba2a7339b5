"""Drift of the clock delay with supply and temperature."""

import argparse
from pathlib import Path
import re
import sys

from ulurx.plots import delay_per_code

UNIT_INTERVAL_PS = 1250
MARGIN_PS = 200
FOLDER = re.compile(r"^tt_(vdd|temp)_(-?[0-9.]+)$")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay drift against supply and temperature.")
    parser.add_argument("--supply", default="build/drift/vdd/spec", help="spec folder of the vdd sweep")
    parser.add_argument("--temperature", default="build/drift/temp/spec", help="spec folder of the temp sweep")
    parser.add_argument("--codes", default="7,12")
    args = parser.parse_args(argv)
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

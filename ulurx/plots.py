"""Datasheet plots from a sign-off run folder."""

import argparse
from pathlib import Path
import re
import sys

from ulurx.waveform import WaveformError

CORNERS = ("fast", "tt", "slow", "cold")
CODES = range(16)
FIGURE = re.compile(r"^delay_code_(\d+)_ps\s*=\s*([-+0-9.eE]+)\s*$")


def delay_per_code(log_path):
    """Delay of each code from one run of the delay bench."""
    delays = {}
    for line in Path(log_path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            delays[int(match.group(1))] = float(match.group(2))
    missing = [code for code in CODES if code not in delays]
    if missing:
        raise ValueError(f"{log_path}: no delay for codes {missing}")
    return [delays[code] for code in CODES]


def plot_delay(run_folder, output, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner in CORNERS:
        delays = delay_per_code(Path(run_folder) / "delay" / corner / "post.log")
        axes.plot(list(CODES), delays, marker="o", markersize=3, label=corner)
    axes.set_xlabel("dcode")
    axes.set_ylabel("ckp to ck_dl (ps)")
    axes.set_title(f"Delay per code, schematic ({label})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}", flush=True)


def read_shmoo(path):
    """Width rows (phase, pass per code) and height rows (vref_mv, pass) of a scan's shmoo."""
    width, height = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("#"):
            continue
        if len(fields) == 2 and set(fields[1]) <= {"P", "F"} and len(fields[1]) == len(CODES):
            width.append((float(fields[0]), [mark == "P" for mark in fields[1]]))
        elif len(fields) == 3 and fields[2] in ("P", "F"):
            height.append((float(fields[1]), fields[2] == "P"))
        else:
            raise ValueError(f"{path}:{number}: not a shmoo row")
    if not width or len(height) != 32:
        raise ValueError(f"{path}: expected width rows and 32 height rows")
    return width, height


def plot_shmoo(shmoo, output, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    width, height = read_shmoo(shmoo)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.4), dpi=100,
                                            gridspec_kw={"width_ratios": [3, 1]})

    # delay codes against data phase
    phases = [phase for phase, _ in width]
    grid = [[0 if passed else 1 for passed in row] for _, row in width]
    step = phases[1] - phases[0] if len(phases) > 1 else 1.0
    left.imshow(grid, aspect="auto", origin="lower", cmap="Greys", vmin=0, vmax=1,
                extent=(-0.5, len(CODES) - 0.5, phases[0] - step / 2, phases[-1] + step / 2))
    left.set_xlabel("dcode")
    left.set_ylabel("data delay (ps)")
    left.set_title("Width scans, black fails", fontsize=9)

    # Vref codes of the height scan
    levels = [level for level, _ in height]
    right.barh(levels, [1] * len(levels), height=12.5, color=["white" if passed else "black" for _, passed in height],
               edgecolor="grey", linewidth=0.3)
    right.set_xticks([])
    right.set_ylabel("vref (mV)")
    right.set_title("Height scan", fontsize=9)
    figure.suptitle(f"Mask scan on the model ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}", flush=True)


def lock_errors(run_folder):
    """Per-cycle phase error of the first lock at each corner, time from rst falling."""
    from ulurx import dll
    curves = {}
    for corner in CORNERS:
        found, _ = dll.cycle_errors(Path(run_folder) / "dll" / corner / dll.WAVEFORM)
        start, _, samples = found[0]
        curves[corner] = [(1e9 * (when - start), error) for when, error in samples]
    return curves


def plot_lock(run_folder, output, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    curves = lock_errors(run_folder)
    figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.axhspan(-25, 25, color="0.9", label="+/-25 ps")
    for corner in CORNERS:
        times, errors = zip(*curves[corner])
        axes.plot(times, errors, marker="o", markersize=2, linewidth=0.8, label=corner)
    axes.set_ylim(-300, 100)
    axes.set_xlabel("time after rst falls (ns)")
    axes.set_ylabel("replica delay less one period (ps)")
    axes.set_title(f"Loop lock from rst, schematic ({label})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot delay per code from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/ulurx/spec", help="spec folder of the run")
    parser.add_argument("--label", default="signoff run signoff/ulurx.toml")
    parser.add_argument("--out", default="doc/delay_per_code.png")
    parser.add_argument("--shmoo", help="shmoo of a mask scan, plotted in place of the delay")
    parser.add_argument("--lock", action="store_true", help="plot the loop's lock in place of the delay")
    args = parser.parse_args(argv)
    try:
        if args.shmoo:
            plot_shmoo(args.shmoo, args.out, args.label)
        elif args.lock:
            plot_lock(args.run, args.out, args.label)
        else:
            plot_delay(args.run, args.out, args.label)
    except (OSError, ValueError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

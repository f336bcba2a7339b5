"""Datasheet plots from a sign-off run folder."""

import argparse
from pathlib import Path
import re
import sys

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot delay per code from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/ulurx/spec", help="spec folder of the run")
    parser.add_argument("--label", default="signoff run signoff/ulurx.toml")
    parser.add_argument("--out", default="doc/delay_per_code.png")
    args = parser.parse_args(argv)
    try:
        plot_delay(args.run, args.out, args.label)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

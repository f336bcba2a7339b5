"""Datasheet plots of the model bench's clock-to-Q tables."""

import argparse
import math
from pathlib import Path
import sys

from ulurx.model_measure import COLUMNS, MeasureError, read_rows

LABELS = ("q1 rises", "q1 falls", "q2 rises", "q2 falls")
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
SKEW_RANGE_PS = (-80.0, 130.0)


def log(message):
    print(f"model_plots: {message}", file=sys.stderr, flush=True)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_points(path, kinds):
    """Rows of a whitespace file whose fields convert with kinds; '#' lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(kinds):
            raise MeasureError(f"{path}:{number}: expected {len(kinds)} fields")
        try:
            rows.append([kind(field) for kind, field in zip(kinds, fields)])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    return rows


def part_curve(rows, column, positive):
    """(skew, clock-to-Q) of one part of a skew column, as the model reads it."""
    return [(row[0], abs(row[column + 1])) for row in rows
            if (row[column + 1] > 0 if positive else row[column + 1] < 0)]


def overdrive_plot(run, out):
    rows = read_rows(Path(run) / "tables" / "c2q_overdrive.tab", 5)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(4.6, 3.2), dpi=100)
    for column, (label, colour) in enumerate(zip(LABELS, COLOURS)):
        axes.plot([row[0] for row in rows], [row[column + 1] for row in rows], "o-",
                  color=colour, label=label, markersize=3)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive from the flip-flop's threshold (mV)")
    axes.set_ylabel("clock-to-Q from tail turn-on (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def skew_plot(run, out):
    run = Path(run)
    rows = read_rows(run / "tables" / "c2q_skew.tab", 5)
    points = read_points(run / "skew_points.txt", (str, float, float, str))
    pairs = read_points(run / "comparison.txt", (int, int, str, float, float, float))
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100, sharey=True)
    for flop, axes in zip((1, 2), panels):
        for column in (2 * (flop - 1), 2 * (flop - 1) + 1):
            name, colour = COLUMNS[column], COLOURS[column]
            for positive in (True, False):
                curve = part_curve(rows, column, positive)
                axes.plot([x for x, _ in curve], [y for _, y in curve], "-", color=colour,
                          linewidth=1, label=f"{LABELS[column]}, model" if positive else None)
            measured = [(skew, abs(entry)) for kind, skew, entry, _ in points if kind == name]
            axes.plot([x for x, _ in measured], [y for _, y in measured], ".", color=colour,
                      markersize=3)
        compared = [(skew, transistor, model) for number, _, _, skew, transistor, model in pairs
                    if number == flop]
        axes.plot([x for x, _, _ in compared], [y for _, y, _ in compared], "kx", markersize=4,
                  label="transistors, compared")
        axes.plot([x for x, _, model in compared if not math.isnan(model)],
                  [model for _, _, model in compared if not math.isnan(model)], "k+",
                  markersize=6, label="model, compared")
        axes.set_xlim(*SKEW_RANGE_PS)
        axes.set_title(f"q{flop}", fontsize=9)
        axes.set_xlabel("din crossing less tail turn-on (ps)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6)
    panels[0].set_ylabel("clock-to-Q (ps)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock-to-Q plots from a model bench run.")
    parser.add_argument("--run", required=True, help="run folder of the model bench")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        overdrive_plot(args.run, out / "c2q_overdrive.png")
        skew_plot(args.run, out / "c2q_skew.png")
    except MeasureError as error:
        log(str(error))
        return 1
    for name in ("c2q_overdrive.png", "c2q_skew.png"):
        log(f"wrote {out / name} ({(out / name).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

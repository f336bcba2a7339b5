"""Static phase error of the loop's detector and pump with the loop node held."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import re
import sys

from ulurx.corners import PASSIVES, by_name, pdk_root
from ulurx.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 2.5
SETTLE_NS = 20.0
CYCLES = 8
ERRORS_PS = (0.0, 20.0)
# Loop node levels at lock, read from dll runs of the current loop (schematic)
LEVELS = {"tt": 0.366, "slow": 0.445, "fast": 0.337, "cold": 0.499}
# Replica, its taps and its end load are dropped, and both detector inputs are driven
DROPPED = re.compile(r"^(Xcell|Xtap|Xend|XMEN|XMEP|\.include)")
RESULT = re.compile(r"^balance\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


class BalanceError(Exception):
    pass


def log(message):
    print(f"pump_balance: {message}", file=sys.stderr, flush=True)


def detector_and_pump(cells):
    """The dll subcircuit without its replica, with rep0 and rep15 as ports."""
    lines = []
    for line in (Path(cells) / "dll.spice").read_text().splitlines():
        if DROPPED.match(line):
            continue
        if line.startswith(".subckt dll "):
            line = ".subckt dll_pump ck_rx rst vbn vbp vbn_dl vbp_dl vdd vss rep0 rep15"
        elif line.startswith(".ends"):
            line = ".ends dll_pump"
        lines.append(line)
    if not any(line.startswith(".subckt dll_pump") for line in lines):
        raise BalanceError(f"no dll subcircuit in {cells}/dll.spice")
    return "\n".join(lines)


def balance_deck(corner, level, error_ps, cells):
    """Both detector inputs from one starved cell each, error_ps apart, loop node at level."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    stdcells = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    passive = PASSIVES[corner.name]
    start = SETTLE_NS
    stop = SETTLE_NS + CYCLES * PERIOD_NS
    high = PERIOD_NS / 2 - 0.05
    lines = [
        f"* pump balance {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        ".option method=gear reltol=1e-3",
        f".include {stdcells}",
        f".include {Path(cells).resolve() / 'bias.spice'}",
        f".include {Path(cells).resolve() / 'dline.spice'}",
        detector_and_pump(cells),
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xbias ibias vbn vbp vdd 0 bias",
        f"Vhold vbn_dl 0 {level}",
        "Vrst rst 0 0",

        # shape every edge with a starved cell at the held level
        f"Vref ref_in 0 pulse(0 {{vdd}} 1n 50p 50p {high}n {PERIOD_NS}n)",
        f"Vlate late_in 0 pulse(0 {{vdd}} {1 + error_ps / 1000}n 50p 50p {high}n {PERIOD_NS}n)",
        f"Vck ck_in 0 pulse(0 {{vdd}} 0.7n 50p 50p {high}n {PERIOD_NS}n)",
        "Xref_cell ref_in rep0 vbn_dl vbp_dl vdd 0 dline_cell",
        "Xlate_cell late_in rep15 vbn_dl vbp_dl vdd 0 dline_cell",
        "Xck_cell ck_in ck_rx vbn_dl vbp_dl vdd 0 dline_cell",
        "Xref_tap rep0 ref_leaf vdd 0 dline_tap",
        "Xlate_tap rep15 late_leaf vdd 0 dline_tap",
        "Xpump ck_rx rst vbn vbp vbn_dl vbp_dl vdd 0 rep0 rep15 dll_pump",

        ".control",
        "set num_threads=1",
        f"tran 5p {stop}n 0 5p",
        f"meas tran charge integ i(vhold) from={start}n to={stop}n",
        f"meas tran level_p avg v(vbp_dl) from={start}n to={stop}n",
        "echo balance $&charge $&level_p 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def net_charge_fc(corner, level, error_ps, cells, out):
    """Charge that the pump leaves on the loop node per cycle, fC (positive raises it)."""
    folder = out / "runs" / f"{corner.name}_{error_ps:+.0f}"
    run_ngspice(folder, balance_deck(corner, level, error_ps, cells))
    for line in (folder / "run.log").read_text().splitlines():
        match = RESULT.match(line.strip())
        if match:
            # The held source absorbs what the pump delivers
            return float(match.group(1)) / CYCLES * 1e15
    raise BalanceError(f"{folder}: no balance line in run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the phase error at which the pump balances.")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default="build/pump_balance")
    parser.add_argument("--corners", default="tt,slow,fast,cold")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = [by_name(name) for name in args.corners.split(",")]
    jobs = [(corner, error) for corner in corners for error in ERRORS_PS]

    # Run each corner at two errors and interpolate the balance
    log(f"{len(jobs)} runs, {args.jobs} at a time")
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            charges = list(pool.map(
                lambda job: net_charge_fc(job[0], LEVELS[job[0].name], job[1], args.cells, out),
                jobs))
    except (BalanceError, RuntimeError) as error:
        print(f"pump_balance: {error}", file=sys.stderr)
        return 1

    print("corner level_v charge_at_0_fc charge_at_20_fc balance_ps")
    for index, corner in enumerate(corners):
        first, second = charges[2 * index], charges[2 * index + 1]
        if first == second:
            print(f"pump_balance: {corner.name}: no change of charge with error", file=sys.stderr)
            return 1
        balance = ERRORS_PS[0] + (ERRORS_PS[1] - ERRORS_PS[0]) * first / (first - second)
        print(f"{corner.name} {LEVELS[corner.name]:.3f} {first:+.2f} {second:+.2f} {balance:+.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

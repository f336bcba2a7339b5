"""Delay cell sweep against the starving gate voltage."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import csv
from pathlib import Path
import re
import sys

from ulurx.corners import PASSIVES, by_name, pdk_root
from ulurx.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
GATE_START_V = 0.20
GATE_STEP_V = 0.025
PERIOD_NS = 8.0
COLUMNS = ("vbn_v", "current_ua", "delay_ps", "rise_ps", "fall_ps", "margin_n_mv", "margin_p_mv")
POINT = re.compile(r"^point((?:\s+[-+0-9.eE]+){5,7})\s*$")
NO_EDGE = -1.0


class SweepError(Exception):
    pass


def log(message):
    print(f"cell_sweep: {message}", file=sys.stderr, flush=True)


def sweep_deck(corner, cells):
    """One cell between two others, each output loaded by a tap buffer, and two held stages.

    vbp comes from a starved stage whose PMOS switch is on and whose output is its own
    vbp, so that the PMOS sources carry the current of the NMOS sources at every vbn.
    """
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    passive = PASSIVES[corner.name]
    points = int(round((corner.vdd - GATE_START_V) / GATE_STEP_V)) + 1
    nmos = "@n.xheldn.xmsn.nsg13_lv_nmos[vdss]"
    pmos = "@n.xheldp.xmsp.nsg13_lv_pmos[vdss]"
    lines = [
        f"* delay cell sweep {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f".csparam half={corner.vdd / 2}",
        ".option method=gear reltol=1e-4",
        f".include {Path(cells).resolve()}",
        "Vdd vdd 0 {vdd}",
        f"Vvbn vbn 0 {GATE_START_V}",

        # mirror vbn onto vbp
        "Xsink vdd vbp vbn vbp vdd 0 dline_starved",
        "Xdiode 0 vbp vbn vbp vdd 0 dline_starved",

        # chain of four cells, the third measured
        f"Vck ck 0 pulse(0 {{vdd}} 1n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)",
        "Xcell1 ck t1 vbn vbp vdd 0 dline_cell",
        "Xcell2 t1 t2 vbn vbp vdd 0 dline_cell",
        "Xcell3 t2 t3 vbn vbp vdd 0 dline_cell",
        "Xcell4 t3 t4 vbn vbp vdd 0 dline_cell",
        "Xend t4 t5 vbn vbp vdd 0 dline_starved",
        "Xtap1 t1 leaf1 vdd 0 dline_tap",
        "Xtap2 t2 leaf2 vdd 0 dline_tap",
        "Xtap3 t3 leaf3 vdd 0 dline_tap",
        "Xtap4 t4 leaf4 vdd 0 dline_tap",

        # held stages at the start of an edge, for current and headroom
        "Vholdn hn 0 {vdd}",
        "Xheldn vdd hn vbn vbp vdd 0 dline_starved",
        "Vholdp hp 0 0",
        "Xheldp 0 hp vbn vbp vdd 0 dline_starved",

        ".control",
        "set num_threads=1",
        f"let vg = {GATE_START_V}",
        "let step = 0",
        f"while step < {points}",
        "  alter vvbn dc = vg",
        "  op",
        "  let current = -i(vholdn)",
        f"  let margin_n = v(xheldn.sn) - {nmos}",
        f"  let margin_p = v(vdd) - v(xheldp.sp) - abs({pmos})",
        "  set current = \"$&current\"",
        "  set margin_n = \"$&margin_n\"",
        "  set margin_p = \"$&margin_p\"",
        "  set gate = \"$&vg\"",
        "  set point = \"$&step\"",
        f"  let rise_delay = {NO_EDGE}",
        f"  let fall_delay = {NO_EDGE}",
        f"  tran 5p {2 * PERIOD_NS + 1}n 0 10p",
        "  meas tran rise_delay trig v(t2) val=$&half rise=2 targ v(t3) val=$&half rise=2",
        "  meas tran fall_delay trig v(t2) val=$&half fall=2 targ v(t3) val=$&half fall=2",
        "  echo point $point $gate $current $&rise_delay $&fall_delay $margin_n $margin_p",
        "  destroy all",
        "  let step = step + 1",
        f"  let vg = {GATE_START_V} + step * {GATE_STEP_V}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", points


def parse(text, points):
    """Rows of COLUMNS, in the order that the deck echoed them."""
    rows = []
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        # A cell that does not switch within the run leaves its measures out
        fields = [float(value) for value in match.group(1).split()]
        if len(fields) < 7:
            fields[3:-2] = [NO_EDGE, NO_EDGE]
        step, gate, current, rise, fall, margin_n, margin_p = fields
        if int(step) != len(rows):
            raise SweepError(f"point {int(step)} out of order")
        switched = rise > 0 and fall > 0
        delay = 0.5e12 * (rise + fall) if switched else NO_EDGE
        rows.append((gate, 1e6 * current, delay, 1e12 * rise if switched else NO_EDGE,
                     1e12 * fall if switched else NO_EDGE, 1e3 * margin_n, 1e3 * margin_p))
    if len(rows) != points:
        raise SweepError(f"expected {points} points, found {len(rows)}")
    return rows


def run_corner(corner, cells, out):
    deck, points = sweep_deck(corner, cells)
    log(f"{corner.name}: {points} points")
    run_ngspice(out / "runs" / corner.name, deck)
    rows = parse((out / "runs" / corner.name / "run.log").read_text(), points)
    with open(out / f"{corner.name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    log(f"{corner.name}: done")
    return rows


def interpolate(rows, delay_ps):
    """(vbn, current, margin) where the cell delay falls through delay_ps, or None."""
    valid = [row for row in rows if row[2] > 0]
    for earlier, later in zip(valid, valid[1:]):
        if earlier[2] >= delay_ps >= later[2]:
            share = (earlier[2] - delay_ps) / (earlier[2] - later[2])
            return tuple(earlier[index] + share * (later[index] - earlier[index])
                         for index in (0, 1, 5, 6))
    return None


def summary(name, rows, targets):
    lines = []
    fully_on = rows[-1]
    for target in targets:
        found = interpolate(rows, target)
        if found is None:
            lines.append(f"{name}: {target:.0f} ps not reached")
            continue
        gate, current, margin_n, margin_p = found
        lines.append(f"{name}: {target:.0f} ps at vbn {gate:.3f} V, {current:.1f} uA, "
                     f"margin n {margin_n:.0f} mV, p {margin_p:.0f} mV")
    lines.append(f"{name}: fully on {fully_on[2]:.1f} ps at {fully_on[1]:.0f} uA")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep one delay cell against vbn.")
    parser.add_argument("--cells", default=str(ROOT / "cells" / "dline.spice"))
    parser.add_argument("--out", default="build/cell_sweep")
    parser.add_argument("--corners", default="tt,slow,fast,cold")
    parser.add_argument("--targets", default="133,167", help="cell delays to locate, ps")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = [by_name(name) for name in args.corners.split(",")]
    targets = [float(value) for value in args.targets.split(",")]

    # Run two corners at a time, one ngspice thread each
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda corner: run_corner(corner, args.cells, out), corners))
    except (SweepError, RuntimeError) as error:
        print(f"cell_sweep: {error}", file=sys.stderr)
        return 1

    for corner, rows in zip(corners, results):
        print(f"{corner.name}: vbn_v current_ua delay_ps margin_n_mv margin_p_mv")
        for gate, current, delay, _, _, margin_n, margin_p in rows:
            shown = f"{delay:7.1f}" if delay > 0 else "      -"
            print(f"{corner.name}: {gate:5.3f} {current:7.1f} {shown} {margin_n:5.0f} {margin_p:5.0f}")
        print("\n".join(summary(corner.name, rows, targets)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

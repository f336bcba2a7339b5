"""Sizing tables from ngspice sweeps."""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import subprocess
import sys

from ulurx.corners import CORNERS, model_lines, ngspice_env, prepare_run_folder

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
GATE_STEP_V = 0.025
GATE_START_V = 0.2

STARVE_UA = (5, 10, 20, 40)
LOAD_FF = (5, 10, 20)

GMID_COLUMNS = ("l_um", "vgs_v", "gm_id", "id_w_ua_um", "gm_gds", "ft_ghz", "vdsat_v")
DELAY_COLUMNS = ("istarve_ua", "cload_ff", "delay_ps")


def gmid_deck(device, corner, result):
    """1 um wide devices at |vds| = vdd/2, one operating point a gate step."""
    sign = 1 if device == "nmos" else -1
    model = f"sg13_lv_{device}"
    points = int(round((corner.vdd - GATE_START_V) / GATE_STEP_V)) + 1
    lines = [
        f"* gm/ID sweep {device} {corner.name}",
        model_lines(corner),
        f"Vg g 0 {sign * GATE_START_V}",
        f"Vd d 0 {sign * corner.vdd / 2}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"XM{index} d g 0 0 {model} w=1u l={length}u")
    lines += [
        ".control",
        "set num_threads=1",
        f"let rows = {len(LENGTHS_UM) * points}",
    ]
    columns = ("l", "vgs", "id", "gm", "gds", "cgg", "vdss")
    lines += [f"let col_{name} = vector(rows)" for name in columns]
    lines += [
        "let row = 0",
        f"let vgs = {GATE_START_V}",
        "let step = 0",
        f"while step < {points}",
        f"  alter vg dc = {sign} * vgs",
        "  op",
        "  setplot const",
    ]
    for index, length in enumerate(LENGTHS_UM):
        device_name = f"@n.xm{index}.n{model}"
        lines += [
            f"  let col_l[row] = {length}",
            "  let col_vgs[row] = vgs",
            f"  let col_id[row] = abs({device_name}[ids])",
            f"  let col_gm[row] = abs({device_name}[gm])",
            f"  let col_gds[row] = abs({device_name}[gds])",
            f"  let col_cgg[row] = abs({device_name}[cgg]) + abs({device_name}[cgsol]) + abs({device_name}[cgdol])",
            f"  let col_vdss[row] = abs({device_name}[vdss])",
            "  let row = row + 1",
        ]
    lines += [
        "  let step = step + 1",
        f"  let vgs = vgs + {GATE_STEP_V}",
        "end",
        "set width=400",
        "set nobreak",
        "print " + " ".join(f"col_{name}" for name in columns) + f" > {result}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def starved_deck(corner):
    """A current-starved inverter of the delay line's shape, one transient per point."""
    period_ns = 8
    lines = [
        f"* starved inverter delay {corner.name}",
        model_lines(corner),
        f"Vdd vdd 0 {corner.vdd}",
        f"Vin in 0 pulse(0 {corner.vdd} 1n 50p 50p {period_ns / 2 - 0.05}n {period_ns}n)",
        "Iref vdd bn 10u",
        "XMBN bn bn 0 0 sg13_lv_nmos w=4u l=0.5u",
        "XMBM bp bn 0 0 sg13_lv_nmos w=4u l=0.5u",
        "XMBP bp bp vdd vdd sg13_lv_pmos w=8u l=0.5u",
        "XMSP sp bp vdd vdd sg13_lv_pmos w=8u l=0.5u",
        "XMP out in sp vdd sg13_lv_pmos w=1u l=0.13u",
        "XMN out in sn 0 sg13_lv_nmos w=0.5u l=0.13u",
        "XMSN sn bn 0 0 sg13_lv_nmos w=4u l=0.5u",
        "Cload out 0 10f",
        f".csparam half={corner.vdd / 2}",
        ".control",
        "set num_threads=1",
    ]
    for current in STARVE_UA:
        for load in LOAD_FF:
            lines += [
                f"alter iref dc = {current}u",
                f"alter cload c = {load}f",
                f"tran 5p {period_ns + 1}n",
                "meas tran fall_delay trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1",
                "meas tran rise_delay trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1",
                f"echo point {current} {load} $&fall_delay $&rise_delay",
            ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_text):
    folder = prepare_run_folder(folder)
    (folder / "deck.sp").write_text(deck_text)
    completed = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice_env(),
        capture_output=True, text=True, check=False,
    )
    (folder / "run.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return completed.stdout


def parse_gmid(text, expected_rows):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 8 or not fields[0].isdigit():
            continue
        length, vgs, current, gm, gds, cgg, vdsat = (float(field) for field in fields[1:])
        if current <= 0 or gds <= 0 or cgg <= 0:
            raise ValueError(f"unphysical operating point: {line.strip()}")
        rows.append({
            "l_um": length,
            "vgs_v": round(vgs, 4),
            "gm_id": gm / current,
            "id_w_ua_um": current * 1e6,
            "gm_gds": gm / gds,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "vdsat_v": vdsat,
        })
    if len(rows) != expected_rows:
        raise ValueError(f"expected {expected_rows} operating points, read {len(rows)}")
    return sorted(rows, key=lambda row: (row["l_um"], row["vgs_v"]))


def parse_delay(text, expected_rows):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 5:
            raise ValueError(f"garbled delay line: {line.strip()}")
        current, load, fall, rise = (float(field) for field in fields[1:])
        if not (0 < fall < 1e-8 and 0 < rise < 1e-8):
            raise ValueError(f"delay out of range: {line.strip()}")
        rows.append({"istarve_ua": current, "cload_ff": load,
                     "delay_ps": 0.5 * (fall + rise) * 1e12})
    if len(rows) != expected_rows:
        raise ValueError(f"expected {expected_rows} delay points, read {len(rows)}")
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in columns})


def build_gmid(out, device, corner):
    result = (out / "runs" / f"gmid_{device}_{corner.name}").resolve() / "table.txt"
    run_ngspice(result.parent, gmid_deck(device, corner, result))
    points = int(round((corner.vdd - GATE_START_V) / GATE_STEP_V)) + 1
    rows = parse_gmid(result.read_text(), points * len(LENGTHS_UM))
    path = out / f"gmid_{device}_{corner.name}.csv"
    write_csv(path, GMID_COLUMNS, rows)
    return path


def build_delay(out, corner):
    text = run_ngspice(out / "runs" / f"delay_{corner.name}", starved_deck(corner))
    rows = parse_delay(text, len(STARVE_UA) * len(LOAD_FF))
    path = out / f"delay_{corner.name}.csv"
    write_csv(path, DELAY_COLUMNS, rows)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID and starved-inverter delay tables.")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Run every sweep, one ngspice thread each
    jobs = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in CORNERS:
            for device in ("nmos", "pmos"):
                jobs.append(pool.submit(build_gmid, out, device, corner))
            jobs.append(pool.submit(build_delay, out, corner))
        for job in jobs:
            print(f"tables: wrote {job.result()}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

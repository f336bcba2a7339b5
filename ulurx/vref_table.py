"""Vref per code from operating points of vrefgen."""

import math
import os
from pathlib import Path
import subprocess
import sys

CODES = range(32)
UNITS = 96
DECK = "vref_table.sp"
TABLE = "vref.tab"
POINT = "vref_point"


class VrefTableError(Exception):
    pass


def log(message):
    print(f"vref_table: {message}", file=sys.stderr, flush=True)


def deck_text(header, netlist):
    """Deck that finds the operating point of vrefgen at every code."""
    lines = [
        "* Vref per code",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        ".csparam high={vdd}",
        "Vdd vdd 0 {vdd}",
    ]
    for bit in range(5):
        lines.append(f"Vc{bit} c{bit} 0 0")
        lines.append(f"Rc{bit} c{bit} vcode{bit} 50")
    lines += [
        "Xvref vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd 0 vrefgen",
        "",
        ".control",
        "set num_threads=1",
    ]

    # Clear every plot before each point, so that a point whose operating point failed
    # has no v(vref) to print rather than the last one.
    for code in CODES:
        lines.append(f"* code {code}")
        for bit in range(5):
            level = "high" if code >> bit & 1 else "0"
            lines.append(f"alter Vc{bit} dc = {level}")
        lines += [
            "destroy all",
            "op",
            "let point = v(vref)",
            f"echo {POINT} {code} $&point",
        ]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_points(output):
    """Vref in volts at every code, from the point lines of an ngspice run."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != POINT:
            continue
        if len(fields) == 2:
            raise VrefTableError(f"no value at code {fields[1]}, its operating point failed")
        if len(fields) != 3:
            raise VrefTableError(f"garbled point line: {line.strip()}")
        try:
            code, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise VrefTableError(f"garbled point line: {line.strip()}") from None
        if code not in CODES:
            raise VrefTableError(f"point for code {code}, which does not exist")
        if code in found:
            raise VrefTableError(f"two points for code {code}")
        if not math.isfinite(value):
            raise VrefTableError(f"vref at code {code} is not finite")
        found[code] = value
    missing = [code for code in CODES if code not in found]
    if missing:
        raise VrefTableError(f"no operating point at codes {', '.join(map(str, missing))}")
    return [found[code] for code in CODES]


def table_error_mv(values, vdd):
    """Largest departure of a tap from k x vdd/96, mV."""
    return max(abs(value - code * vdd / UNITS) for code, value in zip(CODES, values)) * 1e3


def write_table(path, values, title):
    lines = [f"# {title}", "# code vref_mv"]
    lines += [f"{code} {value * 1e3:.4f}" for code, value in zip(CODES, values)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_points(folder, header, netlist):
    """Run the operating points in folder and return vref per code, volts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck_text(header, netlist))
    log(f"running 32 operating points in {folder}")
    try:
        completed = subprocess.run(["ngspice", "-b", DECK], cwd=folder,
                                   capture_output=True, text=True)
    except FileNotFoundError:
        raise VrefTableError("ngspice is not installed") from None
    output = completed.stdout + completed.stderr
    (folder / "vref_table.log").write_text(output)
    if completed.returncode != 0:
        raise VrefTableError(f"ngspice exited with {completed.returncode}, see vref_table.log")
    return parse_points(completed.stdout)


def build_table(folder, header, netlist, vdd, title):
    """Write vref.tab in folder from 32 operating points; returns vref per code, volts."""
    values = run_points(folder, header, netlist)
    write_table(Path(folder) / TABLE, values, title)
    log(f"wrote {Path(folder) / TABLE}, error {table_error_mv(values, vdd):.3f} mV")
    return values


def signoff_environment():
    """Run folder, header, netlist, supply and corner from the sign-off's variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise VrefTableError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise VrefTableError(f"{name} names no file: {os.environ[name]}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise VrefTableError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], vdd, os.environ["SIGNOFF_CORNER"])


def main():
    try:
        folder, header, netlist, vdd, corner = signoff_environment()
        title = f"vref per code, written by python3 -m ulurx.vref_table at {corner}"
        values = build_table(folder, header, netlist, vdd, title)
    except VrefTableError as error:
        log(str(error))
        return 1
    print(f"table_error_mv = {table_error_mv(values, vdd):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The real-number model in Icarus, driven from a stimulus file."""

from pathlib import Path
import subprocess

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "ulurx_model.sv", ROOT / "model" / "ulurx_drive.sv")
OUTPUTS = ("q1", "q2", "ckout")


class ModelError(Exception):
    pass


def write_stimulus(path, rows):
    """rows of (time_ps, signal, value), written sorted by time."""
    rows = sorted(rows, key=lambda row: row[0])
    lines = [f"{when:.4f} {signal} {value:.9g}" for when, signal, value in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path):
    """Times (ps) and levels of every change of q1, q2 and ckout."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no {path.name}")
    edges = {name: [] for name in OUTPUTS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[1] not in edges or fields[2] not in ("0", "1"):
            raise ModelError(f"{path}:{number}: garbled edge {line!r}")
        try:
            when = float(fields[0])
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled time {fields[0]!r}") from None
        edges[fields[1]].append((when, int(fields[2])))
    return edges


def run(folder, tables, rows, offsets_mv=(0.0, 0.0)):
    """Compile and run the model in folder on the stimulus rows; returns its edges."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, edges, program = folder / "stimulus.txt", folder / "edges.txt", folder / "model.vvp"
    write_stimulus(stimulus, rows)
    edges.unlink(missing_ok=True)
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in SOURCES],
                                  capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    command = ["vvp", "-n", str(program), f"+tables={Path(tables).resolve()}",
               f"+stimulus={stimulus}", f"+edges={edges}",
               f"+offset1_mv={offsets_mv[0]:.4f}", f"+offset2_mv={offsets_mv[1]:.4f}"]
    completed = subprocess.run(command, capture_output=True, text=True)
    (folder / "model.log").write_text(completed.stdout + completed.stderr)
    output = completed.stdout + completed.stderr
    if completed.returncode != 0 or "FATAL" in output or "ulurx_drive:" not in completed.stdout:
        raise ModelError(f"the model run failed, see {folder / 'model.log'}")
    return read_edges(edges)


def first_edge(edges, start, window, level=None):
    """(time, level) of the first edge in (start, start + window), or None."""
    for when, value in edges:
        if start < when < start + window and (level is None or value == level):
            return when, value
    return None

"""Run a bench deck's measures on a synthetic circuit."""

from dataclasses import dataclass
from pathlib import Path
import re
import subprocess

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SECONDS = 120


@dataclass
class Result:
    returncode: int
    output: str
    figures: dict

    @property
    def errors(self):
        return [line for line in self.output.splitlines() if line.startswith("error:")]


def control_block(deck_text):
    """The deck's .csparam lines and its .control ... .endc block, as written."""
    lines = deck_text.splitlines()
    params = [line for line in lines if line.lower().startswith(".csparam")]
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("deck has no single .control ... .endc block")
    return params + lines[starts[0]:ends[0] + 1]


def splice(deck, case, replace=()):
    """Synthetic circuit of tests/cases with the deck's measures after it.

    replace holds (old, new) pairs applied to the measures, for cases that cut a run short.
    """
    circuit = Path(case).read_text().rstrip().splitlines()
    if circuit and circuit[-1].strip().lower() == ".end":
        circuit = circuit[:-1]
    measures = "\n".join(control_block(Path(deck).read_text()))
    for old, new in replace:
        if old not in measures:
            raise ValueError(f"{old!r} is not in the measures of {deck}")
        measures = measures.replace(old, new)
    return "\n".join(circuit) + "\n" + measures + "\n.end\n"


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, case, folder, replace=()):
    """Run ngspice on the spliced deck in folder; figures are the 'name = value' lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "spliced.sp"
    path.write_text(splice(ROOT / deck, CASES / case, replace))
    print(f"deckrun: {deck} on {case}", flush=True)
    completed = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
        timeout=SECONDS,
    )
    output = completed.stdout + completed.stderr
    result = Result(completed.returncode, output, figures(completed.stdout))
    print(f"deckrun: exits {result.returncode} with {result.figures}", flush=True)
    return result

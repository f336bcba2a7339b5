"""Model tables from the transistors, and the model's clock-to-Q against theirs."""

import importlib
import math
import os
from pathlib import Path
import resource
import subprocess
import sys

from ulurx import model_measure as measure
from ulurx import model_sim, vref_table
from ulurx.model_measure import MeasureError
from ulurx.model_sim import ModelError
from ulurx.model_stimulus import (CLOCK_DELAY, CLOCK_RAMP, HALF, PERIOD, Level, Plan, PlanError,
                                  Test, pwl_text)
from ulurx.vref_table import VrefTableError
from ulurx.waveform import WaveformError, crossings, read_waveform

REFERENCE_CODE = 16
TAIL_GUESS = 0.11e-9
OFFSET_LEVELS_MV = (-9.0, -3.0, 3.0, 9.0)
COARSE_PS = (-300.0, -60.0, -20.0, 30.0, 50.0, 70.0, 110.0, 150.0)
BISECTION_STEPS = 4
OVERDRIVES_MV = (5.0, 10.0, 20.0, 50.0, 100.0, 200.0)
# Distances from the flip of the decision, ps. Near ones are isolated edges on both sides
# of the flip, since an edge lands up to 2 ps from where it was planned; far ones are chained.
NEAR_PS = (0.4, 1.0, 1.8, 3.0)
FAR_PS = (5.0, 12.0)
FAR_COMPARE_PS = 45.0
ABOVE_OPTIMUM_PS = 80.0
MISS_PS = HALF * 1e12
MODEL_SHIFT_PS = 10000.0
SAMPLER_NODES = ("v(din)", "v(xdut.clk1)", "v(xdut.clk2)", "v(q1)", "v(q2)")
DELAY_NODES = ("v(ckp)", "v(ckn)", "v(ck_dl)", "v(xdut.clk1)", "v(xdut.clk2)", "v(ckout)",
               "v(xdl.reg0)", "v(xdl.reg1)", "v(xdl.reg2)", "v(xdl.reg3)")
# Wait for the delay-locked loop before the code steps, in whole clock periods so that
# each step keeps its place in the cycle. The model bench runs at tt only, so this is the
# wait that benches/lock_wait.inc gives at 1.2 V.
LOCK_WAIT = 55e-9
CODE_START = PERIOD * math.ceil(LOCK_WAIT / PERIOD - 1e-9)
DELAY_STOP = CODE_START + 1.45e-9 + 16 * PERIOD + 5.5e-9
DIRECTIONS = (True, False)
ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# ------------------------------------------------------------------------------
# Decks

def deck_head(title, header, netlist):
    return [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", ""]


def deck_tail(name, nodes, stop, step_limit):
    names = " ".join(nodes)
    limit = f" 0 {step_limit * 1e12:.0f}p" if step_limit else ""
    return [".control", "set num_threads=1", f"save {names}", f"tran 50p {stop * 1e9:.4f}n{limit}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {names}", "quit 0",
            ".endc", ".end", ""]


def sampler_deck(name, header, netlist, plan, thresholds, vref):
    lines = deck_head(f"Sampler clock-to-Q for the model tables, {name}", header, netlist)
    width = HALF - CLOCK_RAMP
    lines += [
        "* Tighter truncation control holds clock-to-Q within about 2 ps from edge to edge,",
        "* at less cost than a 20 ps step limit.",
        ".option trtol=1",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "",
        "* reference at the code-16 tap of the run's vref table",
        "* The source stands for vrefgen's 6 pF, which hold vref through a decision, without the",
        "* slow drift of vref with the data history, which the model does not carry.",
        f"Vvref vref 0 {vref:.6f}",
        "",
        "* clock the sampler directly, low at the start",
        f"Vck cksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY * 1e9:.3f}n {CLOCK_RAMP * 1e12:.0f}p "
        f"{CLOCK_RAMP * 1e12:.0f}p {width * 1e12:.0f}p {PERIOD * 1e12:.0f}p)",
        "Rck cksrc ck_dl 50",
        "",
        "* data pattern of the plan",
        f"Vdin dsrc 0 pwl({pwl_text(plan.pwl(thresholds))})",
        "Rdin dsrc din 50",
        "",
        "Xdut din vref ck_dl q1 q2 ckout vdd 0 sampler",
        "",
        "* load flip-flops",
        "XL1 l1 ckout q1 vddl vddl 0 sg13g2_dfrbpq_1",
        "XL2 l2 0 q2 vddl vddl 0 sg13g2_dfrbpq_1",
        "XL3 l3 ckout 0 vddl vddl 0 sg13g2_dfrbpq_1",
        "",
    ]
    return "\n".join(lines + deck_tail(name, SAMPLER_NODES, plan.stop_time(), None))


def delay_deck(header, netlist):
    lines = deck_head("Delay per code and sampler clock timing for the model tables", header, netlist)
    lines += [
        "* The step is held to 20 ps, because the starved ramps of the line move by up to",
        "* 70 ps at code 15 with a looser limit, and truncation control alone costs twice as much.",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "",
        "Ibias vdd ibias 20u",
        "Xbias ibias vbn vbp vdd 0 bias",
        "",
        "* release the loop at time zero",
        "Vrst rst_src 0 pwl(0 {vdd} 100p 0)",
        "Rrst rst_src rst 50",
        "",
        "* clock at 400 MHz through 50 ohm, high at the start",
        "Vckp ckp_src 0 pulse(0.4 0 0.2n 100p 100p 1150p 2500p)",
        "Vckn ckn_src 0 pulse(0 0.4 0.2n 100p 100p 1150p 2500p)",
        "Rckp ckp_src ckp 50",
        "Rckn ckn_src ckn 50",
        "",
        "* hold data and reference",
        "Vdin din_src 0 0",
        "Rdin din_src din 50",
        "Vvref vref_src 0 {vdd/6}",
        "Rvref vref_src vref 50",
        "",
        "Xrx ckp ckn vbp ck_rx vdd 0 clkrx",
        "Xdll ck_rx rst vbn vbp vbn_dl vbp_dl vdd 0 dll",
        "Xdl ck_rx dcode0 dcode1 dcode2 dcode3 vbn_dl vbp_dl ck_dl vdd 0 dline",
        "Xdut din vref ck_dl q1 q2 ckout vdd 0 sampler",
        "",
        "Xwire_ck_rx ck_rx 0 cparasitic c=16f",
        "Xwire_ck_dl ck_dl 0 cparasitic c=12f",
        "Xwire_vbn vbn 0 cparasitic c=10f",
        "Xwire_vbp vbp 0 cparasitic c=10f",
        "Xwire_vbn_dl vbn_dl 0 cparasitic c=10f",
        "Xwire_vbp_dl vbp_dl 0 cparasitic c=10f",
        "",
        "* count ckout edges into dcode after the lock wait, one code a cycle as the scan",
        "* controller steps it",
        "* A ripple counter settles within a few gate delays, well before the capture edge.",
        f"Vcount count_b 0 pwl(0 0 1n 0 1.1n {{vdd}}) td={CODE_START * 1e9:.4f}n",
        "Xcount0 dcode0 ckout next0 count_b vddl 0 sg13g2_dfrbpq_1",
        "Xinv0 next0 dcode0 vddl 0 sg13g2_inv_1",
        "Xcount1 dcode1 next0 next1 count_b vddl 0 sg13g2_dfrbpq_1",
        "Xinv1 next1 dcode1 vddl 0 sg13g2_inv_1",
        "Xcount2 dcode2 next1 next2 count_b vddl 0 sg13g2_dfrbpq_1",
        "Xinv2 next2 dcode2 vddl 0 sg13g2_inv_1",
        "Xcount3 dcode3 next2 next3 count_b vddl 0 sg13g2_dfrbpq_1",
        "Xinv3 next3 dcode3 vddl 0 sg13g2_inv_1",
        "",
        "* start the clock path at the level of the inputs and both registers at code 0",
        ".nodeset v(ck_rx)={vdd} v(ck_dl)={vdd}",
        ".ic v(xdl.xcap0.net5)=0 v(xdl.xcap1.net5)=0 v(xdl.xcap2.net5)=0 v(xdl.xcap3.net5)=0",
        ".ic v(xdl.xreg0.net5)=0 v(xdl.xreg1.net5)=0 v(xdl.xreg2.net5)=0 v(xdl.xreg3.net5)=0",
        "",
    ]
    return "\n".join(lines + deck_tail("delay_table", DELAY_NODES, DELAY_STOP, 20e-12))


def run_deck(folder, name, text, nodes):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    start = cpu_seconds()
    try:
        completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                   capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    (Path(folder) / f"{name}.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} on {name}, see {name}.log")
    try:
        columns = read_waveform(Path(folder) / f"{name}.txt", nodes)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    log(f"{name}: {columns['time'][-1] * 1e9:.1f} ns in {cpu_seconds() - start:.1f} CPU s")
    return columns


# ------------------------------------------------------------------------------
# Sampler passes

class Sampler:
    """The sampler runs of one corner, their plans and what they found."""

    def __init__(self, folder, header, netlist, vdd, vref):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.vdd, self.vref = vdd, vref
        self.tails = (TAIL_GUESS, TAIL_GUESS)
        self.offset_bounds = {1: None, 2: None}
        self.runs = []

    def offsets_mv(self):
        return tuple(0.5 * (low + high) for low, high in
                     (self.offset_bounds[1], self.offset_bounds[2]))

    def thresholds(self):
        if self.offset_bounds[1] is None:
            return (self.vref, self.vref)
        return tuple(self.vref + offset * 1e-3 for offset in self.offsets_mv())

    def plan(self):
        return Plan(self.tails)

    def run(self, name, plan):
        thresholds = self.thresholds()
        text = sampler_deck(name, self.header, self.netlist, plan, thresholds, self.vref)
        columns = run_deck(self.folder, name, text, SAMPLER_NODES)
        self.runs.append((name, plan, columns))
        return columns

    def outcomes(self, name=None):
        found = []
        for run_name, plan, columns in self.runs:
            if name is None or run_name == name:
                found += measure.measure(columns, plan, self.thresholds(), self.vdd)
        return found

    def update_offsets(self, outcomes):
        """Narrow each flip-flop's threshold bracket from its settled level samples."""
        for flop in (1, 2):
            low, high = self.offset_bounds[flop] or (-math.inf, math.inf)
            for outcome in outcomes:
                if isinstance(outcome.item, Level) and outcome.item.role == "offset" \
                        and outcome.flop == flop:
                    level = (outcome.item.volts - self.vref) * 1e3
                    if outcome.taken:
                        high = min(high, level)
                    else:
                        low = max(low, level)
            if not low < high or math.isinf(low) or math.isinf(high):
                raise BenchError(f"q{flop} threshold is not bracketed: low side {low} mV, "
                                 f"high side {high} mV")
            self.offset_bounds[flop] = (low, high)

    def measure_tails(self, columns, plan):
        """Mean tail turn-on of each flip-flop after its ck_dl edge."""
        tails = []
        for flop in (1, 2):
            outcomes = [outcome for outcome in measure.measure(columns, plan, self.thresholds(), self.vdd)
                        if outcome.flop == flop]
            shifts = [outcome.instant - plan.instant(outcome.item.slot) for outcome in outcomes]
            tails.append(self.tails[flop - 1] + sum(shifts) / len(shifts))
        self.tails = tuple(tails)


def decision_brackets(outcomes, start=None):
    """(low, high) skew in ps of each flip-flop and direction where the level after the
    edge stops being taken.

    The coarse grid sets the first bracket. After that only isolated edges count, because
    an edge in a chain sees another din history and flips a picosecond or two apart.
    """
    brackets = {}
    for flop in (1, 2):
        for rising in DIRECTIONS:
            tests = [(outcome.skew * 1e12, outcome.taken == outcome.after) for outcome in outcomes
                     if isinstance(outcome.item, Test) and outcome.flop == flop
                     and outcome.item.rising == rising
                     and (start is None or outcome.item.role == "bisect")]
            low, high = start[(flop, rising)] if start else (-math.inf, math.inf)
            took_before = [skew for skew, after in tests if not after]
            if took_before:
                high = min(took_before) if start is None else min(took_before + [high])
            low = max([low] + [skew for skew, after in tests if after and skew < high])
            if math.isinf(low) or math.isinf(high):
                raise BenchError(f"q{flop} {'rising' if rising else 'falling'} din: the level after "
                                 "the edge is never or always taken on the coarse grid")
            brackets[(flop, rising)] = (low, high)
    return brackets


def coarse_plan(sampler):
    plan = sampler.plan()
    for level in OFFSET_LEVELS_MV:
        for flop in (1, 2):
            plan.add(Level(flop, sampler.vref + level * 1e-3, "offset"))
    for flop in (1, 2):
        for skew in COARSE_PS:
            for rising in DIRECTIONS:
                plan.add(Test(flop, rising, skew * 1e-12, "after"))
    return plan


def placement_lags(outcomes, targets, isolated, kind=None):
    """Measured less planned skew, ps, of the edge measured nearest each target.

    An edge lands 1 to 6 ps later than planned (the 50 ohm source, kickback on din and a
    tail turn-on that moves with din), by an amount that depends on the edges before it,
    so each new edge is planned early by the lag of the nearest edge of its own kind.
    """
    lags = {}
    for key, target in targets.items():
        flop, rising = key
        tests = [outcome for outcome in outcomes if isinstance(outcome.item, Test)
                 and outcome.flop == flop and outcome.item.rising == rising]
        alike = [outcome for outcome in tests if outcome.item.isolate == isolated
                 and (kind is None or outcome.item.kind == kind)]
        tests = alike or tests
        if not tests:
            raise BenchError(f"no q{flop} edge to place the next ones from")
        nearest = min(tests, key=lambda outcome: abs(outcome.skew * 1e12 - target))
        lags[key] = (nearest.skew - nearest.item.skew) * 1e12
    return lags


def bisection_plan(sampler, brackets, lags, kinds):
    """Isolated edges at the middle of each bracket, of each kind given."""
    plan = sampler.plan()

    # A far edge of q2 leads, so that the first edge at a flip follows another edge as in
    # the fine run. After a longer quiet din it lands about 2 ps away.
    plan.add(Test(2, False, COARSE_PS[1] * 1e-12, "after", "table", isolate=True))
    for kind in kinds:
        for rising in DIRECTIONS:
            for flop in (1, 2):
                low, high = brackets[(flop, rising)]
                skew = 0.5 * (low + high) - lags[(flop, rising)]
                plan.add(Test(flop, rising, skew * 1e-12, kind, "bisect", isolate=True))
    for flop in (1, 2):
        low, high = sampler.offset_bounds[flop]
        plan.add(Level(flop, sampler.vref + 0.5e-3 * (low + high), "offset"))
    return plan


def fine_plan(sampler, flips, lags):
    """Overdrive levels, then edges on both sides of each flip of the decision."""
    plan = sampler.plan()
    offsets = sampler.offsets_mv()

    # prime both flip-flops low, then alternate so that every level moves q
    for flop in (1, 2):
        plan.add(Level(flop, sampler.vref + (offsets[flop - 1] - OVERDRIVES_MV[-1]) * 1e-3, "prime"))
    for overdrive in OVERDRIVES_MV:
        for sign in (1, -1):
            for flop in (1, 2):
                volts = sampler.vref + (offsets[flop - 1] + sign * overdrive) * 1e-3
                plan.add(Level(flop, volts, f"overdrive:{overdrive:g}"))

    # setup side, far to near, chained
    far = [(FAR_COMPARE_PS, "compare")] + [(distance, "table") for distance in sorted(FAR_PS, reverse=True)]
    for flop in (1, 2):
        for distance, role in far:
            for rising in DIRECTIONS:
                skew = flips[(flop, rising)] - distance - lags[(False, "after")][(flop, rising)]
                plan.add(Test(flop, rising, skew * 1e-12, "after", role))

    # Near edges are isolated, so that an unexpected outcome cannot change the state that
    # the next edge starts from. The flip-flops take turns, which packs them 1.5 periods apart.
    for kind, sign in (("after", -1), ("before", 1)):
        for distance in sorted(NEAR_PS, reverse=kind == "after"):
            for rising in DIRECTIONS:
                for flop in (1, 2):
                    skew = flips[(flop, rising)] + sign * distance - lags[(True, kind)][(flop, rising)]
                    plan.add(Test(flop, rising, skew * 1e-12, kind, "near", isolate=True))

    # hold side, near to far, chained after an isolated start
    for flop in (1, 2):
        first = True
        for distance, role in reversed(far):
            for rising in DIRECTIONS:
                lag = lags[(True, "before") if first else (False, "before")][(flop, rising)]
                skew = flips[(flop, rising)] + distance - lag
                plan.add(Test(flop, rising, skew * 1e-12, "before", role, isolate=first))
                first = False
    return plan


def near_comparisons(outcomes):
    """Near edges that the comparison takes: in each part of each column, sorted by skew,
    every second edge that has an edge of the same part on both sides. The others go into
    the table, so that every compared skew lies between two rows of its own part."""
    groups = {}
    for outcome in outcomes:
        if isinstance(outcome.item, Test) and outcome.item.role == "near" \
                and outcome.moved and outcome.c2q is not None:
            groups.setdefault((outcome.column, outcome.entry_ps > 0), []).append(outcome)
    chosen = []
    for group in groups.values():
        group.sort(key=lambda outcome: outcome.skew)
        chosen += group[1:-1:2]
    return chosen


# ------------------------------------------------------------------------------
# Comparison with the model

def din_samples(time, din, step_ps=1.0, resolution=1e-5):
    """din on a 1 ps grid, kept only where it moved, so that the model interpolates
    every ramp between samples 1 ps apart."""
    samples, last, index = [], None, 0
    count = int(time[-1] * 1e12 / step_ps)
    for number in range(count + 1):
        when = number * step_ps * 1e-12
        while index + 1 < len(time) - 1 and time[index + 1] <= when:
            index += 1
        share = (when - time[index]) / (time[index + 1] - time[index])
        volts = din[index] + share * (din[index + 1] - din[index])
        if last is None or abs(volts - last) > resolution:
            samples.append((number * step_ps, volts))
            last = volts
    return samples


def model_rows(columns, vdd, delay_ps, skew_ps):
    """Stimulus of the model: the sampler's own din, and ckp edges that put the model's
    sampling instants on the measured tail turn-ons at code 0."""
    time = columns["time"]
    rows = [(0.0, "dcode", 0), (0.0, "vcode", REFERENCE_CODE)]
    rows += [(when + MODEL_SHIFT_PS, "din", volts) for when, volts in din_samples(time, columns["v(din)"])]
    rises = [when * 1e12 - delay_ps + MODEL_SHIFT_PS
             for when in crossings(time, columns["v(xdut.clk1)"], 0.5 * vdd, rising=False)]
    falls = [when * 1e12 - delay_ps - skew_ps + MODEL_SHIFT_PS
             for when in crossings(time, columns["v(xdut.clk2)"], 0.5 * vdd, rising=False)]
    edges = sorted([(when, 1) for when in rises] + [(when, 0) for when in falls])
    if edges and edges[0][1] == 0:
        edges = edges[1:]
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise BenchError("the tail turn-ons of the two flip-flops do not alternate")
    rows += [(when, "ckp", level) for when, level in edges]
    return rows


def compare(outcomes, edges):
    """(outcome, model c2q in ps or None) for every test among outcomes."""
    pairs = []
    for outcome in outcomes:
        if not isinstance(outcome.item, Test):
            continue
        start = outcome.instant * 1e12 + MODEL_SHIFT_PS
        found = model_sim.first_edge(edges[f"q{outcome.flop}"], start, MISS_PS)
        model = None
        if found is not None and found[1] == outcome.taken:
            model = found[0] - start
        pairs.append((outcome, model))
    return pairs


def comparison_figures(pairs, optima):
    """Worst difference (a miss counts as half a period), point count, points 80 ps or
    more above their column's optimum, and misses."""
    worst, above, misses = 0.0, 0, 0
    for outcome, model in pairs:
        transistor = None if outcome.c2q is None or not outcome.moved else outcome.c2q * 1e12
        if transistor is None or model is None:
            misses += 1
            worst = max(worst, MISS_PS)
            continue
        worst = max(worst, abs(model - transistor))
        if transistor >= optima[outcome.column] + ABOVE_OPTIMUM_PS:
            above += 1
    return worst, len(pairs), above, misses


def write_comparison(path, pairs):
    lines = ["# flop prior din skew_ps transistor_ps model_ps"]
    for outcome, model in pairs:
        transistor = outcome.c2q * 1e12 if outcome.c2q is not None and outcome.moved else math.nan
        lines.append(f"{outcome.flop} {outcome.prior} {'rise' if outcome.item.rising else 'fall'} "
                     f"{outcome.skew * 1e12:.3f} {transistor:.2f} "
                     f"{model if model is not None else math.nan:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_outcomes(path, runs):
    """Every test and level of every sampler run, planned and measured."""
    lines = ["# run role flop din kind planned_ps skew_ps prior taken c2q_ps"]
    for name, outcomes in runs:
        for outcome in outcomes:
            item = outcome.item
            c2q = f"{outcome.c2q * 1e12:.2f}" if outcome.c2q is not None else "nan"
            if isinstance(item, Test):
                lines.append(f"{name} {item.role} {item.flop} {'rise' if item.rising else 'fall'} "
                             f"{item.kind}{'/isolated' if item.isolate else ''} {item.skew * 1e12:.3f} "
                             f"{outcome.skew * 1e12:.3f} {outcome.prior} {outcome.taken} {c2q}")
            else:
                lines.append(f"{name} {item.role} {item.flop} level {item.volts * 1e3:.3f}mV nan nan "
                             f"{outcome.prior} {outcome.taken} {c2q}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_points(path, outcomes, compared_items):
    """Every transistor edge of the skew runs, for the plots."""
    lines = ["# column skew_ps entry_ps use"]
    for outcome in outcomes:
        if isinstance(outcome.item, Test) and outcome.moved and outcome.c2q is not None:
            use = "compare" if id(outcome.item) in compared_items else "table"
            lines.append(f"{measure.COLUMNS[outcome.column]} {outcome.skew * 1e12:.3f} "
                         f"{outcome.entry_ps:.2f} {use}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Bench

def run_scan(tables, folder, offsets):
    scan = importlib.import_module("ulurx.scan")
    return scan.run(tables, folder, offsets_mv=offsets)


def build(folder, header, netlist, vdd, corner, temperature):
    folder = Path(folder)
    tables = folder / "tables"
    try:
        place = folder.resolve().relative_to(ROOT)
    except ValueError:
        place = folder
    title = [f"Written by python3 -m ulurx.model_bench at {corner} ({vdd:g} V, {temperature} C) in {place}"]
    spent = {}

    # vref per code
    start = cpu_seconds()
    vref = vref_table.build_table(folder / "vref", header, netlist, vdd,
                                  f"vref per code, written by python3 -m ulurx.model_bench at {corner}")
    spent["vref"] = cpu_seconds() - start

    # delay per code and the sampler's clock timing
    start = cpu_seconds()
    columns = run_deck(folder, "delay_table", delay_deck(header, netlist), DELAY_NODES)
    timing = measure.clock_timing(columns, vdd, CODE_START)
    log(f"delay {timing['delays'][0]:.1f} to {timing['delays'][-1]:.1f} ps, skew {timing['skew_ps']:.1f} ps "
        f"(spread {timing['skew_spread_ps']:.1f}), ckout {timing['ckout_rise_ps']:.1f} and "
        f"{timing['ckout_fall_ps']:.1f} ps")
    spent["delay"] = cpu_seconds() - start

    # coarse grid, offsets and the tail turn-on
    start = cpu_seconds()
    sampler = Sampler(folder, header, netlist, vdd, vref[REFERENCE_CODE])
    plan = coarse_plan(sampler)
    columns = sampler.run("coarse", plan)
    sampler.measure_tails(columns, plan)
    sampler.update_offsets(sampler.outcomes("coarse"))
    coarse = decision_brackets(sampler.outcomes("coarse"))
    brackets = coarse
    log(f"tail turn-on {sampler.tails[0] * 1e12:.1f} and {sampler.tails[1] * 1e12:.1f} ps after ck_dl")
    spent["coarse"] = cpu_seconds() - start

    # bisect each flip of the decision and each threshold together
    start = cpu_seconds()
    # The last step adds edges of the other kind, whose lag the near edges need.
    for step in range(BISECTION_STEPS):
        name = f"bisect{step}"
        kinds = ("after", "before") if step == BISECTION_STEPS - 1 else ("after",)
        targets = {key: 0.5 * (low + high) for key, (low, high) in brackets.items()}
        lags = placement_lags(sampler.outcomes(), targets, True, "after")
        sampler.run(name, bisection_plan(sampler, brackets, lags, kinds))
        sampler.update_offsets(sampler.outcomes(name))
        bisected = [outcome for run in range(step + 1) for outcome in sampler.outcomes(f"bisect{run}")]
        brackets = decision_brackets(bisected, coarse)
        log(f"step {step}: " + ", ".join(f"q{flop} {'rise' if rising else 'fall'} {low:.2f} to {high:.2f}"
                                         for (flop, rising), (low, high) in sorted(brackets.items())))
    flips = {key: 0.5 * (low + high) for key, (low, high) in brackets.items()}
    outcomes = sampler.outcomes()
    lags = {(isolated, kind): placement_lags(outcomes, flips, isolated, kind)
            for isolated in (False, True) for kind in ("after", "before")}
    offsets = sampler.offsets_mv()
    log(f"offsets {offsets[0]:+.2f} and {offsets[1]:+.2f} mV")
    spent["bisection"] = cpu_seconds() - start

    # overdrive, then edges on both sides of each flip
    start = cpu_seconds()
    plan = fine_plan(sampler, flips, lags)
    fine_columns = sampler.run("fine", plan)
    spent["fine"] = cpu_seconds() - start

    # write the tables from every edge but the comparison's
    outcomes = sampler.outcomes()
    fine_outcomes = sampler.outcomes("fine")
    compared = [outcome for outcome in fine_outcomes if isinstance(outcome.item, Test)
                and outcome.item.role == "compare"] + near_comparisons(fine_outcomes)
    compared_items = {id(outcome.item) for outcome in compared}
    table_outcomes = [outcome for outcome in outcomes if id(outcome.item) not in compared_items]
    skew_rows = measure.skew_table(table_outcomes)
    overdrive_rows = measure.overdrive_table(outcomes, OVERDRIVES_MV)
    optima = measure.optimum_ps(table_outcomes)
    note = [f"Overdrive and skew are taken from each flip-flop's own threshold, vref "
            f"{offsets[0]:+.2f} mV (q1) and {offsets[1]:+.2f} mV (q2), the model's offsets"]
    zero = ["A zero entry marks a skew at which the flip-flop makes no such q edge"]
    measure.write_tables(tables, title, vref, timing["delays"], timing, overdrive_rows, skew_rows, vdd,
                         note, zero)
    write_points(folder / "skew_points.txt", outcomes, compared_items)
    write_outcomes(folder / "outcomes.txt", [(name, sampler.outcomes(name)) for name, _, _ in sampler.runs])
    log(f"wrote {tables}: {len(skew_rows)} skew rows, optimum "
        + ", ".join(f"{name} {value:.1f}" for name, value in zip(measure.COLUMNS, optima)))

    # drive the model with the same din and compare
    start = cpu_seconds()
    rows = model_rows(fine_columns, vdd, timing["delays"][0], timing["skew_ps"])
    edges = model_sim.run(folder / "model", tables, rows, offsets)
    pairs = compare(compared, edges)
    write_comparison(folder / "comparison.txt", pairs)
    table_pairs = compare([outcome for outcome in fine_outcomes if id(outcome.item) not in compared_items
                           and outcome.moved and outcome.c2q is not None], edges)
    matched = [pair for pair in table_pairs if pair[1] is not None]
    table_worst = comparison_figures(matched, optima)[0] if matched else math.nan
    log(f"model against the fine run's own table edges: worst {table_worst:.1f} ps over {len(matched)}, "
        f"{len(table_pairs) - len(matched)} without a model edge (the last edge before a flip)")
    spent["model"] = cpu_seconds() - start

    log("CPU seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in spent.items())
        + f", total {sum(spent.values()):.1f}")
    return pairs, optima, offsets


def main():
    try:
        folder, header, netlist, vdd, corner = vref_table.signoff_environment()
        temperature = os.environ.get("SIGNOFF_TEMP", "?")
        pairs, optima, offsets = build(folder, header, netlist, vdd, corner, temperature)
    except (BenchError, MeasureError, ModelError, PlanError, VrefTableError) as error:
        log(str(error))
        return 1
    worst, points, above, misses = comparison_figures(pairs, optima)
    for outcome, model in pairs:
        transistor = outcome.c2q * 1e12 if outcome.c2q is not None and outcome.moved else None
        log(f"compare q{outcome.flop} {'rise' if outcome.item.rising else 'fall'} din at "
            f"{outcome.skew * 1e12:+8.2f} ps: transistors "
            f"{'no edge' if transistor is None else f'{transistor:.1f} ps'}, model "
            f"{'no edge' if model is None else f'{model:.1f} ps'}")
    print(f"c2q_error_ps = {worst:.2f}")
    print(f"comparison_points = {points}")
    print(f"comparison_points_80ps = {above}")
    print(f"comparison_misses = {misses}")
    print(f"offset1_mv = {offsets[0]:.2f}")
    print(f"offset2_mv = {offsets[1]:.2f}")

    # mask scan on the model, which prints its own figures
    try:
        run_scan(folder / "tables", folder / "scan", offsets)
    except Exception as error:
        log(f"mask scan failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

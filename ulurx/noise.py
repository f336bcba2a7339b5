"""Noise and jitter estimates from .noise."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import math
from pathlib import Path
import re
import sys

from ulurx.corners import CORNERS, PASSIVES, pdk_root
from ulurx.tables import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# Stages between ckp and the q1 tail at code 7
STARVED_STAGES = 16
PLAIN_STAGES = 12

# Integration band of the sampler's input noise
LOW_HZ = 1e7

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")


class NoiseError(Exception):
    pass


def header(corner):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    passive = PASSIVES[corner.name]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f".csparam half={corner.vdd / 2}",
        ".option method=gear reltol=1e-4",
    ])


def stage_deck(corner):
    """Starved and plain stages: current noise into a held output, and their delays."""
    return "\n".join([
        f"* stage noise {corner.name}",
        header(corner),
        f".include {ROOT}/cells/bias.spice",
        f".include {ROOT}/cells/dline.spice",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xbias ibias vbn vbp vdd 0 bias",

        # delay of the cells and tap buffers
        "Vck ck 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)",
        "Xc1 ck t1 vbn vbp vdd 0 dline_cell",
        "Xc2 t1 t2 vbn vbp vdd 0 dline_cell",
        "Xc3 t2 t3 vbn vbp vdd 0 dline_cell",
        "Xc4 t3 t4 vbn vbp vdd 0 dline_cell",
        "Xb1 ck b1 vdd 0 dline_tap",
        "Xb2 b1 b2 vdd 0 dline_tap",
        "Xb3 b2 b3 vdd 0 dline_tap",
        "Xb4 b3 b4 vdd 0 dline_tap",

        # outputs held at mid-supply through noiseless 1 ohm senses
        "Xup 0 su vbn vbp vdd 0 dline_starved",
        "Rsu su hu 1 noisy=0",
        "Vhu hu 0 dc {vdd/2} ac 1",
        "Xdn vdd sd vbn vbp vdd 0 dline_starved",
        "Rsd sd hd 1 noisy=0",
        "Vhd hd 0 dc {vdd/2} ac 1",
        "XMpp pu 0 vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "Rpu pu hpu 1 noisy=0",
        "Vhpu hpu 0 dc {vdd/2} ac 1",
        "XMpn pd vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "Rpd pd hpd 1 noisy=0",
        "Vhpd hpd 0 dc {vdd/2} ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "print abs(i(vhu)) abs(i(vhd)) abs(i(vhpu)) abs(i(vhpd))",
        "let iu = abs(i(vhu))",
        "let id = abs(i(vhd))",
        "let ipu = abs(i(vhpu))",
        "let ipd = abs(i(vhpd))",
        "echo current_starved_rise = $&iu",
        "echo current_starved_fall = $&id",
        "echo current_plain_rise = $&ipu",
        "echo current_plain_fall = $&ipd",
        "tran 2p 11n",
        "meas tran cells_rise trig v(t1) val=$&half rise=2 targ v(t3) val=$&half rise=2",
        "meas tran cells_fall trig v(t1) val=$&half fall=2 targ v(t3) val=$&half fall=2",
        "meas tran taps_rise trig v(b1) val=$&half rise=2 targ v(b3) val=$&half rise=2",
        "meas tran taps_fall trig v(b1) val=$&half fall=2 targ v(b3) val=$&half fall=2",
        "let starved_delay = (cells_rise + cells_fall) / 8",
        "let plain_delay = (taps_rise + taps_fall) / 8",
        "echo delay_starved = $&starved_delay",
        "echo delay_plain = $&plain_delay",
        *noise_lines("starved_rise", "v(su,hu)", "vhu"),
        *noise_lines("starved_fall", "v(sd,hd)", "vhd"),
        *noise_lines("plain_rise", "v(pu,hpu)", "vhpu"),
        *noise_lines("plain_fall", "v(pd,hpd)", "vhpd"),
        ".endc",
        ".end",
    ]) + "\n"


def noise_lines(name, output, source):
    """A .noise run that echoes the white output density at 1 GHz."""
    return [
        f"noise {output} {source} dec 10 1e8 1e10",
        "setplot previous",
        f"let density_{name} = onoise_spectrum[10]",
        f"echo density_{name} = $&density_{name}",
        "setplot const",
    ]


def clkrx_deck(corner):
    """Clock receiver: current noise into ampa at the crossing, its slewing current and delay."""
    return "\n".join([
        f"* clock receiver noise {corner.name}",
        header(corner),
        f".include {ROOT}/cells/bias.spice",
        f".include {ROOT}/cells/clkrx.spice",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 20u",
        "Xbias ibias vbn vbp vdd 0 bias",
        "Vckp ckp 0 0.2",
        "Vckn ckn 0 0.2",
        "Xrx ckp ckn vbp ck_rx vdd 0 clkrx",
        "XW ck_rx 0 cparasitic c=8f",
        "Rsa xrx.ampa ha 1 noisy=0",
        "Vha ha 0 dc {vdd/2} ac 1",
        ".control",
        "set num_threads=1",

        # crossing: both inputs at 200 mV
        *noise_lines("clkrx", "v(xrx.ampa,ha)", "vha"),

        # steered: the full mirror current into ampa
        "alter vckp dc = 0",
        "alter vckn dc = 0.4",
        "op",
        "let islew = abs(i(vha))",
        "echo current_clkrx = $&islew",

        # delay to ampa with the node free
        "alter rsa r = 1e12",
        "alter @vckp[pulse] = [ 0 0.4 0.5n 100p 100p 1.15n 2.5n ]",
        "alter @vckn[pulse] = [ 0.4 0 0.5n 100p 100p 1.15n 2.5n ]",
        "tran 2p 6n",
        "meas tran ampa_rise trig v(ckp) val=0.2 rise=2 targ v(xrx.ampa) val=$&half rise=2",
        "meas tran ampa_fall trig v(ckp) val=0.2 fall=2 targ v(xrx.ampa) val=$&half fall=2",
        "let ampa_delay = (ampa_rise + ampa_fall) / 2",
        "echo delay_clkrx = $&ampa_delay",
        ".endc",
        ".end",
    ]) + "\n"


def probe_cell(folder):
    """The flip-flop with its latch nodes r and s brought out as ports, written beside the deck."""
    text = (ROOT / "cells" / "saff.spice").read_text()
    opening = ".subckt saff inp inn clk q qb vdd vss"
    if opening not in text:
        raise NoiseError("cells/saff.spice has no subcircuit saff with the expected ports")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "saff_probe.spice"
    path.write_text(text.replace(opening, ".subckt saff_probe inp inn clk q qb vdd vss r s")
                    .replace(".ends saff", ".ends saff_probe"))
    return path


def sampler_deck(corner, probe):
    """StrongARM in its integration phase, then its integration time.

    The tail is on while r and s are held at 0.2 V, below the NMOS latch threshold, as they
    are while the input pair integrates. The output is the difference of the currents into
    r and s through noiseless 1 ohm senses.
    """
    vref = corner.vdd / 6
    return "\n".join([
        f"* sampler input noise {corner.name}",
        header(corner),
        f".include {probe}",
        f".include {ROOT}/cells/saff.spice",
        f".include {ROOT}/cells/vrefgen.spice",
        "Vdd vdd 0 dc {vdd} ac 1",
        "Vclk clk 0 0",
        f"Vref inn 0 {vref}",
        f"Vin inp 0 dc {vref} ac 1",
        "Xprobe inp inn clk q qb vdd 0 r s saff_probe",
        "Rsr r held 1 noisy=0",
        "Rss s held 1 noisy=0",
        "Vheld held 0 0.2",

        # integration time of the whole flip-flop
        f"Vclkt clkt 0 pulse({corner.vdd} 0 0.5n 50p 50p 2n 5n)",
        f"Vint inpt 0 {vref + 0.02}",
        "Xff inpt inn clkt qt qbt vdd 0 saff",

        # reference ladder at code 16
        "Vc4 vcode4 0 {vdd}",
        "Vc3 vcode3 0 0",
        "Vc2 vcode2 0 0",
        "Vc1 vcode1 0 0",
        "Vc0 vcode0 0 0",
        "Xvref vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd 0 vrefgen",
        ".control",
        "set num_threads=1",

        # input-referred density while the pair integrates
        "noise v(r,s) vin dec 20 1e6 1e11",
        "setplot previous",
        "wrdata sampler_noise.txt inoise_spectrum",
        "setplot const",

        # ladder noise on vref, all of it within the sampler's band
        "noise v(vref) vdd dec 20 1e3 1e11",
        "let vref_rms = onoise_total",
        "echo vref_noise_v = $&vref_rms",
        "setplot const",

        # tail on to r at an NMOS threshold
        "tran 1p 1.5n",
        "meas tran integration trig v(clkt) val=$&half fall=1 targ v(xff.r) val=0.35 rise=1",
        "echo integration_time = $&integration",
        ".endc",
        ".end",
    ]) + "\n"


def figures(text, names):
    """The named 'name = number' lines of a run; a missing or non-positive one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"no value for {', '.join(missing)}")
    bad = [name for name in names if not (math.isfinite(found[name]) and found[name] > 0)]
    if bad:
        raise NoiseError(f"not a positive number: {', '.join(bad)}")
    return found


def charge_jitter(density, current, delay):
    """Time jitter of a node charged by a constant current with white current noise.

    density is the one-sided output-current density (A/sqrt(Hz)), so the charge
    collected over the delay has variance density**2 * delay / 2.
    """
    if density <= 0 or current <= 0 or delay <= 0:
        raise NoiseError("charge jitter needs positive density, current and delay")
    return math.sqrt(density ** 2 * delay / 2) / current


def band_rms(frequency, density, low, high):
    """rms of a density (V/sqrt(Hz)) from low to high, trapezoids on the squared density."""
    points = [(f, d * d) for f, d in zip(frequency, density) if low <= f <= high]
    if len(points) < 2:
        raise NoiseError(f"fewer than two points between {low:g} and {high:g} Hz")
    total = sum((f2 - f1) * (p1 + p2) / 2 for (f1, p1), (f2, p2) in zip(points, points[1:]))
    return math.sqrt(total)


def read_density(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: expected frequency and density")
        rows.append((float(fields[0]), float(fields[1])))
    if not rows:
        raise NoiseError(f"{path} is empty")
    return [row[0] for row in rows], [row[1] for row in rows]


def estimate(corner, out):
    folder = out / corner.name

    # current noise and delay of each stage kind
    stage = figures(run_ngspice(folder / "stage", stage_deck(corner)), [
        "current_starved_rise", "current_starved_fall", "current_plain_rise", "current_plain_fall",
        "delay_starved", "delay_plain", "density_starved_rise", "density_starved_fall",
        "density_plain_rise", "density_plain_fall"])
    starved = [charge_jitter(stage[f"density_starved_{edge}"], stage[f"current_starved_{edge}"],
                             stage["delay_starved"]) for edge in ("rise", "fall")]
    plain = [charge_jitter(stage[f"density_plain_{edge}"], stage[f"current_plain_{edge}"],
                           stage["delay_plain"]) for edge in ("rise", "fall")]

    # clock receiver at its crossing
    receiver = figures(run_ngspice(folder / "clkrx", clkrx_deck(corner)),
                       ["density_clkrx", "current_clkrx", "delay_clkrx"])
    clkrx = charge_jitter(receiver["density_clkrx"], receiver["current_clkrx"], receiver["delay_clkrx"])

    # sum the stages as independent, half of each kind on each edge
    starved_var = STARVED_STAGES * (starved[0] ** 2 + starved[1] ** 2) / 2
    plain_var = PLAIN_STAGES * (plain[0] ** 2 + plain[1] ** 2) / 2
    jitter = math.sqrt(clkrx ** 2 + starved_var + plain_var)

    # sampler input noise over 1 / (2 x integration time)
    sampler_folder = folder / "sampler"
    probe = probe_cell(sampler_folder)
    sampler = figures(run_ngspice(sampler_folder, sampler_deck(corner, probe)),
                      ["vref_noise_v", "integration_time"])
    frequency, density = read_density(sampler_folder / "sampler_noise.txt")
    band = 1 / (2 * sampler["integration_time"])
    flipflop = band_rms(frequency, density, LOW_HZ, band)
    total = math.hypot(flipflop, sampler["vref_noise_v"])
    return {
        "clkrx_jitter_ps": clkrx * 1e12,
        "starved_stage_jitter_ps": math.sqrt((starved[0] ** 2 + starved[1] ** 2) / 2) * 1e12,
        "plain_stage_jitter_ps": math.sqrt((plain[0] ** 2 + plain[1] ** 2) / 2) * 1e12,
        "clock_jitter_ps": jitter * 1e12,
        "integration_ps": sampler["integration_time"] * 1e12,
        "band_ghz": band / 1e9,
        "sampler_noise_mv": flipflop * 1e3,
        "vref_noise_mv": sampler["vref_noise_v"] * 1e3,
        "input_noise_mv": total * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise and jitter estimates from .noise.")
    parser.add_argument("--out", default="build/noise")
    parser.add_argument("--corner", action="append", help="corner name, default all four")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    chosen = [corner for corner in CORNERS if not args.corner or corner.name in args.corner]
    if not chosen:
        print(f"noise: no corner named {args.corner}", file=sys.stderr)
        return 1

    # run each corner on its own thread
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = {corner.name: pool.submit(estimate, corner, out) for corner in chosen}
        failed = False
        for name, job in results.items():
            try:
                values = job.result()
            except (NoiseError, RuntimeError, OSError, ValueError) as error:
                print(f"noise: {name}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"noise: {name}", flush=True)
            for key, value in values.items():
                print(f"{key} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

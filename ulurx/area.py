"""Area estimate of the blocks from their schematics."""

import argparse
from pathlib import Path
import re
import sys

from ulurx.corners import pdk_root

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "clkrx", "dline", "dll", "vrefgen", "sampler")
DRAWN = "sampler"

# Drawn outlines around the device bodies
MOS_EXTENSION_UM = (0.6, 0.6)
RPPD_HEADS_UM = 1.6
RPPD_SPACING_UM = 0.8
CMIM_EDGE_UM = 1.2

SIZE = re.compile(r"(\w+)=([0-9.]+)(u|n|p)?", re.I)
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, None: 1.0}


def parameters(words):
    found = {}
    for word in words:
        match = SIZE.fullmatch(word)
        if match:
            found[match[1].lower()] = float(match[2]) * SCALE[match[3] and match[3].lower()]
    return found


def read_subcircuits(paths):
    """{name: [(model, parameters)]} of every subcircuit in the files."""
    subcircuits, current = {}, None
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split(";")[0].split("$ ")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = subcircuits.setdefault(words[1], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                plain = [word for word in words if "=" not in word]
                current.append((plain[-1], parameters(words)))
    if not subcircuits:
        raise ValueError("no subcircuit found")
    return subcircuits


def standard_cell_areas():
    """{cell: um2} from the kit's standard-cell LEF."""
    lef = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    areas, macro = {}, None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            areas[macro] = float(words[1]) * float(words[3])
    return areas


def device_area(model, values, cells):
    """Outline area of one device, or None for a wire load."""
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = values.get("ng", 1)
        return (values["w"] + MOS_EXTENSION_UM[0] * fingers) * (values["l"] + MOS_EXTENSION_UM[1]) * fingers
    if model == "rppd":
        return (values["w"] + RPPD_SPACING_UM) * (values["l"] + RPPD_HEADS_UM)
    if model == "cap_cmim":
        return (values["w"] + CMIM_EDGE_UM) * (values["l"] + CMIM_EDGE_UM)
    if model == "cparasitic":
        return None
    if model in cells:
        return cells[model]
    raise KeyError(model)


def block_area(name, subcircuits, cells):
    """(transistor, passive, standard-cell) outline areas of a block, through its hierarchy."""
    totals = [0.0, 0.0, 0.0]
    for model, values in subcircuits[name]:
        if model in subcircuits:
            inner = block_area(model, subcircuits, cells)
            totals = [total + part for total, part in zip(totals, inner)]
            continue
        area = device_area(model, values, cells)
        if area is None:
            continue
        kind = 0 if model.startswith("sg13_lv_") else 2 if model in cells else 1
        totals[kind] += area
    return tuple(totals)


def estimate(drawn_um2):
    subcircuits = read_subcircuits(sorted((ROOT / "cells").glob("*.spice")))
    cells = standard_cell_areas()
    devices = {name: block_area(name, subcircuits, cells) for name in BLOCKS}

    # scale transistor outlines to drawn area as the sampler's layout does, its passives as outlined
    mos, passive, standard = devices[DRAWN]
    if standard:
        raise ValueError("the drawn sampler was expected to hold no standard cells")
    if drawn_um2 <= passive:
        raise ValueError("the drawn sampler is smaller than its passives")
    factor = (drawn_um2 - passive) / mos
    areas = {name: (drawn_um2 if name == DRAWN else mos * factor + passive + standard)
             for name, (mos, passive, standard) in devices.items()}
    return factor, devices, areas


def drawn_area(gds):
    """Bounding box of the top cell, um2, through KLayout's Python module."""
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(str(gds))
    return layout.top_cell().dbbox().area()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area estimate of the blocks.")
    parser.add_argument("--gds", default="build/gds/sampler.gds", help="layout of the drawn sampler")
    args = parser.parse_args(argv)
    try:
        drawn = drawn_area(args.gds)
        print(f"area: drawn sampler {drawn:.1f} um2 ({args.gds})")
        factor, devices, areas = estimate(drawn)
    except (OSError, ValueError, KeyError, ImportError, RuntimeError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"area: drawn to device outline ratio of the sampler {factor:.2f}")
    for name in BLOCKS:
        mos, passive, standard = devices[name]
        print(f"area: {name}: transistors {mos:.0f} um2, passives {passive:.0f} um2, standard cells {standard:.0f} um2")
        print(f"{name}_area_um2 = {areas[name]:.0f}")
    print(f"total_area_um2 = {sum(areas.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Stand-in line for the delay bench's measures, written to delay_codes.cir."""

from pathlib import Path

PERIOD = 2.5
CLOCK_FALL = 0.25
CLOCK_RISE = 1.5
RAMP = 0.04
REGISTER_RAMP = 0.05
REGISTER_DELAY = 0.1
TAIL_LAG = 0.12
LOCK_WAIT = 2.5
STOP = 70.0

# High phases of each code, in the pattern that dcode steps of 1.5 periods leave
PHASES = [2] + [1 if code % 2 else 2 for code in range(1, 15)] + [2]


def delay(code):
    return 0.8 + 0.15 * code


def gray(code):
    return code ^ (code >> 1)


def pwl(points, width=8):
    text = [f"{time:.3f}n {level:g}" for time, level in points]
    lines = [" ".join(text[start:start + width]) for start in range(0, len(text), width)]
    return "\n".join("+ " + line for line in lines)


def main():
    # Edges of ck_dl and changes of the select register
    order = [code for code, count in enumerate(PHASES) for _ in range(count)]
    edges = [(0.0, 1.2)]
    fall = CLOCK_FALL + delay(0)
    edges += [(fall - RAMP / 2, 1.2), (fall + RAMP / 2, 0.0)]
    changes = [(0.0, 0)]
    for index, code in enumerate(order):
        rise = CLOCK_RISE + index * PERIOD + delay(code)
        if index and code != order[index - 1]:
            changes.append((fall + REGISTER_DELAY, gray(code)))
        fall = CLOCK_FALL + (index + 1) * PERIOD + delay(code)
        edges += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, 1.2),
                  (fall - RAMP / 2, 1.2), (fall + RAMP / 2, 0.0)]
    edges.append((STOP, 0.0))

    # q1 tail, low for half a period from each ck_dl rise plus its lag
    tail = [(0.0, 1.2)]
    for index, code in enumerate(order):
        fall = CLOCK_RISE + index * PERIOD + delay(code) + TAIL_LAG
        if fall + 0.5 * PERIOD + RAMP < STOP:
            tail += [(fall - RAMP / 2, 1.2), (fall + RAMP / 2, 0.0),
                     (fall + 0.5 * PERIOD - RAMP / 2, 0.0), (fall + 0.5 * PERIOD + RAMP / 2, 1.2)]
    tail.append((STOP, 1.2))

    # One source a register bit
    bits = []
    for bit in range(4):
        points = [(0.0, 0.0)]
        for when, value in changes[1:]:
            level = 1.2 * ((value >> bit) & 1)
            points += [(when, points[-1][1]), (when + REGISTER_RAMP, level)]
        points.append((STOP, points[-1][1]))
        bits.append(f"Vreg{bit} reg{bit} vss pwl(\n{pwl(points)})")

    text = "\n".join([
        "* Delay per code on known edges",
        "* Written by tests/cases/delay_codes.py. ck_dl follows ckp by 800 + 150 k ps at code k,",
        "* so code 15 lags by 3050 ps, more than a period. The select register takes Gray(k)",
        "* 100 ps after the fall before the first high phase of code k, and codes 1 to 14 hold",
        "* for one or two phases in turn, as dcode steps of 1.5 periods leave them. The q1 tail",
        "* turns on 120 ps after each ck_dl rise, and the lock wait is one period.",
        f".param code_start={LOCK_WAIT}n",
        "Vdd vdd 0 1.2",
        "Vckp ckp 0 pulse(0.4 0 0.2n 100p 100p 1150p 2500p)",
        f"Vck_dl ck_dl 0 pwl(\n{pwl(edges)})",
        ".subckt select vss",
        *bits,
        ".ends select",
        "Xdl 0 select",
        ".subckt stand_in_sampler vss",
        f"Vclk1 clk1 vss pwl(\n{pwl(tail)})",
        ".ends stand_in_sampler",
        "Xsmp 0 stand_in_sampler",
        ".end",
        "",
    ])
    target = Path(__file__).with_suffix(".cir")
    target.write_text(text)
    print(f"delay_codes: wrote {target.name}, {len(order)} high phases")


if __name__ == "__main__":
    main()

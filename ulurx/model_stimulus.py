"""Data patterns for the sampler's clock-to-Q runs."""

from dataclasses import dataclass, field

PERIOD = 2.5e-9
HALF = 0.5 * PERIOD
CLOCK_DELAY = 0.45e-9
CLOCK_RAMP = 100e-12
EDGE = 100e-12
SWING = 0.4
# Slot boundaries that no test owns sit this long after the earlier instant, so that a
# flip-flop near metastability is not disturbed while it regenerates.
BOUNDARY_LAG = 0.8e-9
# Two periods of settled data come before the first test, because din edges in the first
# cycles after the operating point land about 2 ps away from where they land later.
FIRST_SLOT = 6


class PlanError(Exception):
    pass


@dataclass
class Test:
    """A full-swing din edge at skew seconds from one flip-flop's tail turn-on.

    kind "after": the flip-flop sampled the level before the edge last time, so q moves
    only if it takes the level after the edge. kind "before": it sampled the level after
    the edge last time, so q moves only if it takes the level before.
    """
    flop: int
    rising: bool
    skew: float
    kind: str
    role: str = "table"
    isolate: bool = False
    slot: int = -1


@dataclass
class Level:
    """A settled level, in volts, sampled by one flip-flop."""
    flop: int
    volts: float
    role: str = "level"
    slot: int = -1


@dataclass
class Plan:
    tails: tuple
    items: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)
    owners: dict = field(default_factory=dict)
    last_test_slot: int = -1
    last_fixed_slot: int = -1

    def flop_of(self, slot):
        return 1 if slot % 2 == 0 else 2

    def instant(self, slot):
        """Nominal tail turn-on of the flip-flop that samples slot."""
        return CLOCK_DELAY + 0.5 * CLOCK_RAMP + slot * HALF + self.tails[self.flop_of(slot) - 1]

    def first_slot(self, flop, start):
        slot = max(start, 0)
        if self.flop_of(slot) != flop:
            slot += 1
        return slot

    def fits(self, wanted):
        return all(self.levels.get(slot, level) == level for slot, level in wanted.items())

    def add_level(self, item):
        slot = self.first_slot(item.flop, self.last_fixed_slot + 1)
        item.slot = slot
        self.levels[slot] = item.volts
        self.last_fixed_slot = max(self.last_fixed_slot, slot)
        self.items.append(item)

    def add_test(self, test):
        low, high = 0.0, SWING
        before, after = (low, high) if test.rising else (high, low)
        # An isolated test samples its own settled preset and may share it with the slot
        # after the last one fixed, but never with a test's slot.
        if test.isolate:
            start = max(self.last_test_slot + 3, self.last_fixed_slot + 2)
        else:
            start = self.last_fixed_slot + 1
        slot = self.first_slot(test.flop, max(start, FIRST_SLOT))
        while True:
            if test.kind == "after":
                wanted = {slot - 2: before, slot - 1: before, slot: after}
                boundary = slot
            elif test.kind == "before":
                wanted = {slot - 2: after, slot - 1: before, slot: before, slot + 1: after}
                boundary = slot + 1
            else:
                raise PlanError(f"unknown test kind {test.kind!r}")
            if self.fits(wanted) and boundary not in self.owners:
                break
            slot += 2
        test.slot = slot
        self.levels.update(wanted)
        self.owners[boundary] = test
        self.last_test_slot = slot
        self.last_fixed_slot = max(self.last_fixed_slot, max(wanted))
        self.items.append(test)

    def add(self, item):
        if isinstance(item, Test):
            self.add_test(item)
        else:
            self.add_level(item)
        return item

    def slot_levels(self):
        """Level of every slot up to the last one fixed; free slots keep the level before."""
        levels = []
        current = self.levels.get(0, 0.0)
        for slot in range(self.last_fixed_slot + 2):
            current = self.levels.get(slot, current)
            levels.append(current)
        return levels

    def stop_time(self):
        return self.instant(self.last_fixed_slot + 1) + HALF

    def edges(self, thresholds):
        """(start, from, to) of every ramp; a test's ramp crosses its threshold at the test skew."""
        levels = self.slot_levels()
        ramps = []
        for slot in range(1, len(levels)):
            before, after = levels[slot - 1], levels[slot]
            if before == after:
                continue
            owner = self.owners.get(slot)
            if owner is None:
                start = self.instant(slot - 1) + BOUNDARY_LAG - 0.5 * EDGE
            else:
                threshold = thresholds[owner.flop - 1]
                share = (threshold - before) / (after - before)
                start = self.instant(owner.slot) + owner.skew - share * EDGE
            ramps.append((start, before, after))
        for (start, _, _), (later, _, _) in zip(ramps, ramps[1:]):
            if later < start + EDGE:
                raise PlanError(f"ramps at {start * 1e9:.3f} and {later * 1e9:.3f} ns overlap")
        return ramps

    def pwl(self, thresholds):
        """Points of the din source, seconds and volts."""
        levels = self.slot_levels()
        points = [(0.0, levels[0])]
        for start, before, after in self.edges(thresholds):
            points.append((start, before))
            points.append((start + EDGE, after))
        return points

    def tests(self, role=None):
        return [item for item in self.items
                if isinstance(item, Test) and (role is None or item.role == role)]

    def level_items(self):
        return [item for item in self.items if isinstance(item, Level)]


def pwl_text(points, per_line=6):
    """ngspice PWL body with continuation lines."""
    text = [f"{time * 1e9:.5f}n {volts:.6f}" for time, volts in points]
    lines = [" ".join(text[start:start + per_line]) for start in range(0, len(text), per_line)]
    return "\n+ ".join(lines)

"""Access patterns of the macro benches"""

import random
from dataclasses import dataclass

WORDS = 16
BITS = 16
ALL_ONES = (1 << BITS) - 1
CHECKER_EVEN = 0x5555

# op k starts at the rising clock edge (k + FIRST_EDGE) * period
FIRST_EDGE = 1
POWER_UP_SEED = 16


@dataclass(frozen=True)
class Op:
    kind: str          # "idle", "write" or "read"
    address: int = 0
    data: int = 0      # written word, or the word a read must return


def idle(count=1):
    return [Op("idle")] * count


def checker_word(address, inverse=False):
    word = CHECKER_EVEN if address % 2 == 0 else ALL_ONES ^ CHECKER_EVEN
    return word ^ ALL_ONES if inverse else word


def checkerboard():
    ops = idle(2)
    for inverse in (False, True):
        ops += [Op("write", a, checker_word(a, inverse)) for a in range(WORDS)]
        ops += [Op("read", a, checker_word(a, inverse)) for a in range(WORDS)]
    return ops


def march_c_minus():
    """March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)."""
    up, down = list(range(WORDS)), list(reversed(range(WORDS)))
    ops = idle(2) + [Op("write", a, 0) for a in up]
    for order, old, new in ((up, 0, ALL_ONES), (up, ALL_ONES, 0), (down, 0, ALL_ONES), (down, ALL_ONES, 0)):
        for a in order:
            ops += [Op("read", a, old), Op("write", a, new)]
    return ops + [Op("read", a, 0) for a in up]


def energy():
    """Reads the all-zeros word right after a read of the all-ones word; the last read is measured."""
    ops = idle(2) + [Op("write", a, ALL_ONES if a == 1 else 0) for a in range(WORDS)]
    return ops + [Op("read", 1, ALL_ONES), Op("read", 0, 0)] + idle(1)


def access():
    """Critical row 15: a falling read after a row that reads all ones, then a rising read."""
    return idle(2) + [Op("read", 14, ALL_ONES), Op("read", 15, 0), Op("write", 15, ALL_ONES),
                      Op("read", 15, ALL_ONES)]


def access_words():
    """Power-up data of the access bench: row 14 all ones, the critical row 15 all zeros."""
    words = power_up_words()
    words[14], words[15] = ALL_ONES, 0
    return words


def rbl():
    """Stay-high word at row 8 after its complement at row 7; the data is set at power-up."""
    return idle(2) + [Op("read", 7, 0), Op("read", 8, ALL_ONES)] + idle(1)


def power_up_words():
    """Fixed pseudo-random cell contents set by .ic in the benches."""
    generator = random.Random(POWER_UP_SEED)
    return [generator.getrandbits(BITS) for _ in range(WORDS)]


def powerup():
    """One clocked idle cycle, then the first read, a write of its inverse and a read back."""
    word = power_up_words()[15]
    return idle(1) + [Op("read", 15, word), Op("write", 15, word ^ ALL_ONES), Op("read", 15, word ^ ALL_ONES)] + idle(1)


PATTERNS = {"checker": checkerboard, "march": march_c_minus, "energy": energy, "access": access, "rbl": rbl, "powerup": powerup}


# Benches whose supply, MODE and clock period change during the run. Each cycle runs at its mode's rated
# cycle, and VDD is given by deck parameters ("0" is ground).
RATED_CYCLE_NS = {1: 5.0, 0: 10.0}
FAST_MODE_MIN_VDD = 1.62


@dataclass(frozen=True)
class Segment:
    ops: tuple
    mode: int
    supply: str            # deck parameter of VDD at the segment's end
    ramp: bool = False     # VDD moves linearly over the segment from the level before it
    clocked: bool = True   # CLK stays low through the segment when False


@dataclass(frozen=True)
class Timeline:
    start: str             # deck parameter of VDD at time 0
    segments: tuple
    levels: tuple          # (deck parameter, volts) at the conditions of the bench's rows


@dataclass(frozen=True)
class Cycle:
    op: Op
    edge_ns: float
    period_ns: float
    mode: int
    clocked: bool
    segment: int


class TimelineError(ValueError):
    pass


def cycles(timeline):
    """Every cycle of a timeline; the first edge is FIRST_EDGE periods in, as in the other benches."""
    result, edge = [], None
    for index, segment in enumerate(timeline.segments):
        period = RATED_CYCLE_NS[segment.mode]
        for op in segment.ops:
            if edge is None:
                edge = FIRST_EDGE * period
            result.append(Cycle(op, edge, period, segment.mode, segment.clocked, index))
            edge += period
    return result


def end_ns(timeline):
    last = cycles(timeline)[-1]
    return last.edge_ns + last.period_ns


def supply_points(timeline):
    """Corners of VDD's piecewise-linear waveform: (time in ns, deck parameter)."""
    starts = {}
    for cycle in cycles(timeline):
        starts.setdefault(cycle.segment, cycle.edge_ns)
    points, level = [(0.0, timeline.start)], timeline.start
    for index, segment in enumerate(timeline.segments):
        if segment.ramp:
            begin = starts[index]
            finish = starts.get(index + 1, end_ns(timeline))
            if begin > points[-1][0]:
                points.append((begin, level))
            points.append((finish, segment.supply))
        level = segment.supply
    return points


def check_timeline(timeline):
    """Hold a timeline to the datasheet's rules for power-up and MODE changes.

    Inputs, MODE among them, change half a cycle before the edge that samples them, so a change of MODE
    between two segments falls in the last cycle of the first one."""
    segments = timeline.segments
    levels = {"0": 0.0, **dict(timeline.levels)}
    if not segments or any(not segment.ops for segment in segments):
        raise TimelineError("a timeline needs segments with at least one cycle each")
    level = timeline.start
    for index, segment in enumerate(segments):
        before = segments[index - 1] if index else None
        accesses = [op for op in segment.ops if op.kind != "idle"]
        if segment.supply not in levels or level not in levels:
            raise TimelineError(f"segment {index}: unknown supply level {segment.supply!r}")
        if segment.ramp and accesses:
            raise TimelineError(f"segment {index}: an access while VDD moves")
        if not segment.ramp and segment.supply != level:
            raise TimelineError(f"segment {index}: VDD steps from {level} to {segment.supply}")
        if accesses and not segment.clocked:
            raise TimelineError(f"segment {index}: an access with the clock stopped")
        if before is not None and before.ramp and segment.ops[0].kind != "idle":
            raise TimelineError(f"segment {index}: an access right after VDD has moved")
        if before is not None and before.mode != segment.mode:
            if before.ops[-1].kind != "idle" or segment.ops[0].kind != "idle":
                raise TimelineError(f"segment {index}: MODE changes without a whole idle cycle on each side")
        if segment.mode == 1:
            lowest = min(levels[level], levels[segment.supply])
            if lowest < FAST_MODE_MIN_VDD or (before is not None and before.ramp and before.mode != 1):
                raise TimelineError(f"segment {index}: MODE is 1 while VDD is below {FAST_MODE_MIN_VDD} V")
        level = segment.supply
    first_access = next((cycle for cycle in cycles(timeline) if cycle.op.kind != "idle"), None)
    if first_access is None or not any(cycle.clocked and cycle.op.kind == "idle" and cycle.edge_ns < first_access.edge_ns
                                       for cycle in cycles(timeline)):
        raise TimelineError("no clocked idle cycle before the first access")
    return timeline


POWER_UP_RAMP_CYCLES = 100
MODE_CHANGE_RAMP_CYCLES = 10
MODE_CHANGE_WORDS = ((0, CHECKER_EVEN), (5, ALL_ONES ^ CHECKER_EVEN), (10, ALL_ONES), (15, 0))


def powerup_ramp():
    """VDD from 0 V in 1 us with the clock stopped, then one clocked idle cycle, both data of the critical word
    written and read back."""
    word = power_up_words()[15]
    accesses = [Op("write", 15, word), Op("read", 15, word), Op("write", 15, word ^ ALL_ONES),
                Op("read", 15, word ^ ALL_ONES)]
    return Timeline("0", (
        Segment(tuple(idle(POWER_UP_RAMP_CYCLES)), mode=0, supply="vdd", ramp=True, clocked=False),
        Segment(tuple(idle(1) + accesses), mode=0, supply="vdd"),
    ), levels=(("vdd", 1.35),))


def mode_change():
    """Four words written in fast mode and read back in low-voltage mode at vdd_low and in fast mode again."""
    writes = [Op("write", address, word) for address, word in MODE_CHANGE_WORDS]
    reads = [Op("read", address, word) for address, word in MODE_CHANGE_WORDS]
    ramp = tuple(idle(MODE_CHANGE_RAMP_CYCLES))
    return Timeline("vdd", (
        Segment(tuple(idle(2) + writes + idle(1)), mode=1, supply="vdd"),
        Segment(ramp, mode=0, supply="vdd_low", ramp=True),
        Segment(tuple(idle(1) + reads), mode=0, supply="vdd_low"),
        Segment(ramp, mode=0, supply="vdd", ramp=True),
        Segment(tuple(idle(1)), mode=0, supply="vdd"),
        Segment(tuple(idle(1) + reads), mode=1, supply="vdd"),
    ), levels=(("vdd", 1.62), ("vdd_low", 1.35)))


TIMELINES = {"powerup_ramp": powerup_ramp, "mode_change": mode_change}

"""Read checks of the macro benches"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import patterns  # noqa: E402

# Q is sampled this far into the cycle, well after the latch has closed
SAMPLE_AT = 0.97
# a bit must sit outside this share of the swing around vdd/2 to count as read
UNDECIDED = 0.4
# in a timeline bench, MODE and CLK must lie within this share of VDD from their rail at a read
RAIL = 0.1
# and VDD must not move by more than this share of itself between a read's edge and its sample
SETTLED = 0.01


class WaveformError(Exception):
    pass


def load_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise WaveformError(f"no vector {name} in the waveform file")
    return waves[name]


def settings(waves):
    """Clock period and supply, carried by two bench nodes."""
    period = float(np.median(column(waves, "v(tper_ns)"))) * 1e-9
    supply = float(np.median(column(waves, "v(vdd)")))
    if not period > 0 or not supply > 0:
        raise WaveformError("clock period or supply is not positive")
    return period, supply


def edge_time(k, period):
    return (k + patterns.FIRST_EDGE) * period


def check_span(waves, ops, period):
    time = column(waves, "time")
    needed = edge_time(len(ops), period)
    if time[-1] < needed * 0.999:
        raise WaveformError(f"waveform ends at {time[-1]:.4g} s, before the last cycle ends at {needed:.4g} s")


def level_at(waves, name, at):
    return float(np.interp(at, column(waves, "time"), column(waves, name)))


def sample_reads(waves, cycles):
    """Each read cycle's bits as sampled at the end of the cycle against VDD there: (cycle, bit, 1, 0 or None)."""
    bits = []
    for k, cycle in enumerate(cycles):
        if cycle.op.kind != "read":
            continue
        sample = (cycle.edge_ns + SAMPLE_AT * cycle.period_ns) * 1e-9
        supply = level_at(waves, "v(vdd)", sample)
        if not supply > 0:
            raise WaveformError(f"VDD is {supply:.3g} V at the read sampled at {sample:.4g} s")
        for bit in range(patterns.BITS):
            level = level_at(waves, f"v(q{bit})", sample)
            value = None if abs(level - supply / 2) < UNDECIDED * supply / 2 else int(level > supply / 2)
            bits.append((k, bit, value))
    return bits


def read_bits(waves, ops):
    """Each read cycle's bits as sampled at the end of the cycle: (cycle, bit, 1, 0 or None if undecided)."""
    period, _ = settings(waves)
    check_span(waves, ops, period)
    cycles = [patterns.Cycle(op, edge_time(k, period) * 1e9, period * 1e9, None, True, 0) for k, op in enumerate(ops)]
    return sample_reads(waves, cycles)


def errors(bits, ops):
    return sum(value != (ops[k].data >> bit) & 1 for k, bit, value in bits)


def bit_errors(waves, ops):
    """Bits read wrong or left undecided at the end of each read cycle."""
    return errors(read_bits(waves, ops), ops)


def check_timeline_run(waves, cycles):
    """Hold a run to its timeline: in each access, VDD settled from half a cycle before its edge, MODE at the
    timeline's and a rising clock edge at its edge. Returns the (mode, VDD) of each read."""
    time = column(waves, "time")
    end = (cycles[-1].edge_ns + cycles[-1].period_ns) * 1e-9
    if time[-1] < end * 0.999:
        raise WaveformError(f"waveform ends at {time[-1]:.4g} s, before the last cycle ends at {end:.4g} s")
    conditions = []
    for cycle in cycles:
        if cycle.op.kind == "idle":
            continue
        edge, period = cycle.edge_ns * 1e-9, cycle.period_ns * 1e-9
        sample = edge + SAMPLE_AT * period
        supply = level_at(waves, "v(vdd)", sample)
        if abs(level_at(waves, "v(vdd)", edge - period / 2) - supply) > SETTLED * supply:
            raise WaveformError(f"VDD moves during the {cycle.op.kind} at {edge:.4g} s")
        mode = level_at(waves, "v(mode)", sample)
        if abs(mode - cycle.mode * supply) > RAIL * supply:
            raise WaveformError(f"MODE is at {mode:.3g} V in the {cycle.op.kind} at {edge:.4g} s, "
                                f"where the timeline has {cycle.mode}")
        before, after = level_at(waves, "v(clk)", edge - period / 4), level_at(waves, "v(clk)", edge + period / 4)
        if before > RAIL * supply or after < (1 - RAIL) * supply:
            raise WaveformError(f"no rising clock edge at the {cycle.op.kind} at {edge:.4g} s")
        if cycle.op.kind == "read":
            conditions.append((cycle.mode, supply))
    return conditions


def timeline_bits(waves, timeline):
    cycles = patterns.cycles(patterns.check_timeline(timeline))
    conditions = check_timeline_run(waves, cycles)
    return sample_reads(waves, cycles), conditions


def timeline_bit_errors(waves, timeline):
    """Bits read wrong or left undecided in a timeline bench, once the run has been held to its timeline."""
    bits, _ = timeline_bits(waves, timeline)
    return errors(bits, [cycle.op for cycle in patterns.cycles(timeline)])


def wordline_glitch(waves, ops, level="xsram"):
    """Highest voltage on a wordline that its cycle does not select, in volts."""
    period, _ = settings(waves)
    check_span(waves, ops, period)
    time = column(waves, "time")
    highest = -math.inf
    for k, op in enumerate(ops):
        window = (time >= edge_time(k, period)) & (time < edge_time(k + 1, period))
        if not np.any(window):
            raise WaveformError(f"no samples in cycle {k}")
        for port in ("rwl", "wwl"):
            selected = {"rwl": "read", "wwl": "write"}[port] == op.kind
            for row in range(patterns.WORDS):
                if selected and row == op.address:
                    continue
                wave = column(waves, f"v({level}.{port}{row})")
                highest = max(highest, float(np.max(wave[window])))
    return highest


def report_timeline(name, waves, timeline):
    bits, conditions = timeline_bits(waves, timeline)
    ops = [cycle.op for cycle in patterns.cycles(timeline)]
    groups = {}
    for mode, supply in conditions:
        groups[mode, round(supply, 3)] = groups.get((mode, round(supply, 3)), 0) + 1
    for (mode, supply), count in groups.items():
        print(f"check_reads: {name}, {count} reads with MODE {mode} at {supply:.3f} V")
    print(f"bit_errors = {errors(bits, ops)}")


def main(argv):
    names = list(patterns.PATTERNS) + list(patterns.TIMELINES)
    if len(argv) != 2 or argv[1] not in names:
        raise SystemExit(f"usage: check_reads.py {{{','.join(names)}}}")
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = load_waves(folder / "waves.txt")
        if name in patterns.TIMELINES:
            report_timeline(name, waves, patterns.TIMELINES[name]())
            return
        ops = patterns.PATTERNS[name]()
        print(f"check_reads: {name}, {sum(op.kind == 'read' for op in ops)} reads")
        print(f"bit_errors = {bit_errors(waves, ops)}")
        if name == "checker":
            print(f"wl_glitch_mv = {wordline_glitch(waves, ops) * 1e3:.1f}")
    except (WaveformError, patterns.TimelineError) as error:
        raise SystemExit(f"check_reads: {error}") from None


if __name__ == "__main__":
    main(sys.argv)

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


def read_bits(waves, ops):
    """Each read cycle's bits as sampled at the end of the cycle: (cycle, bit, 1, 0 or None if undecided)."""
    period, supply = settings(waves)
    check_span(waves, ops, period)
    time = column(waves, "time")
    bits = []
    for k, op in enumerate(ops):
        if op.kind != "read":
            continue
        sample = edge_time(k + SAMPLE_AT, period)
        for bit in range(patterns.BITS):
            level = float(np.interp(sample, time, column(waves, f"v(q{bit})")))
            value = None if abs(level - supply / 2) < UNDECIDED * supply / 2 else int(level > supply / 2)
            bits.append((k, bit, value))
    return bits


def bit_errors(waves, ops):
    """Bits read wrong or left undecided at the end of each read cycle."""
    return sum(value != (ops[k].data >> bit) & 1 for k, bit, value in read_bits(waves, ops))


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


def main(argv):
    if len(argv) != 2 or argv[1] not in patterns.PATTERNS:
        raise SystemExit(f"usage: check_reads.py {{{','.join(patterns.PATTERNS)}}}")
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ops = patterns.PATTERNS[name]()
    try:
        waves = load_waves(folder / "waves.txt")
        print(f"check_reads: {name}, {sum(op.kind == 'read' for op in ops)} reads")
        print(f"bit_errors = {bit_errors(waves, ops)}")
        if name == "checker":
            print(f"wl_glitch_mv = {wordline_glitch(waves, ops) * 1e3:.1f}")
    except WaveformError as error:
        raise SystemExit(f"check_reads: {error}") from None


if __name__ == "__main__":
    main(sys.argv)

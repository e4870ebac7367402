#!/usr/bin/env python3
"""Read access and first change of Q against the load on Q"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/datasheet"))

import check_reads  # noqa: E402
import energy_decks  # noqa: E402
import energy_modes  # noqa: E402
import energy_split  # noqa: E402
import patterns  # noqa: E402

CONFIG = "benches/unit/output_load.toml"
BENCH = "access_load"
ACCESS_CORNERS = ("ss_cold_fast", "ss_cold_low")
FIRST_CORNERS = ("ff_hot_fast", "ff_cold_fast", "ff_hot_low", "ff_cold_low")
# a Q bit has started to change once it is this share of VDD away from the rail that it held
DEPART = 0.1
# Q of the drawn column; the critical path cuts the other columns to the critical row
DRAWN_BIT = patterns.BITS - 1
# the waveform's 50% crossings and the testbench's own measures must agree this closely
AGREE_PS = 1.0
FIELDS = ["mode", "corner", "process", "vdd", "temp", "load", "access_ns", "access_bit", "first_change_ns",
          "first_change_bit", "drawn_first_change_ns", "cpu_s"]


class LoadError(energy_split.SplitError):
    pass


def say(text):
    print(f"output_load: {text}", file=sys.stderr, flush=True)


def load_name(load_ff):
    return f"inv_1 + {load_ff:g} fF"


def measured_reads():
    """Op of the read in which every Q falls, and of the one in which every Q rises."""
    reads = [k for k, op in enumerate(patterns.access()) if op.kind == "read"]
    return {"fall": reads[1], "rise": reads[2]}


def crossing(time, wave, level, rising, after, before):
    """First crossing of level in the given direction later than after, by linear interpolation; None if
    there is none up to before."""
    sign = 1.0 if rising else -1.0
    beyond = sign * (wave - level) >= 0
    for k in np.nonzero(~beyond[:-1] & beyond[1:])[0]:
        at = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        if at > after:
            return at if at <= before else None
    return None


def read_times(waves, op, edge, vdd, period):
    """For one read, each bit's time from CLK at 50% to Q leaving its rail by DEPART of VDD and to Q at 50%."""
    time = check_reads.column(waves, "time")
    start = (op + patterns.FIRST_EDGE - 0.25) * period
    stop = start + period
    clock = crossing(time, check_reads.column(waves, "v(clk)"), vdd / 2, True, start, stop)
    if clock is None:
        raise LoadError(f"no rising CLK edge in the {edge} read")
    rising = edge == "rise"
    rail = 0.0 if rising else vdd
    threshold = DEPART * vdd if rising else (1 - DEPART) * vdd
    bits = []
    for bit in range(patterns.BITS):
        q = check_reads.column(waves, f"v(q{bit})")
        held = float(np.interp(clock, time, q))
        if abs(held - rail) > DEPART * vdd:
            raise LoadError(f"q{bit} is at {held:.3f} V at the CLK edge of the {edge} read, not at {rail:g} V")
        leave = crossing(time, q, threshold, rising, clock, stop)
        half = crossing(time, q, vdd / 2, rising, start, stop)
        if leave is None or half is None:
            raise LoadError(f"q{bit} does not {edge} within the {edge} read")
        bits.append({"bit": bit, "edge": edge, "first_ns": (leave - clock) * 1e9, "half_ns": (half - clock) * 1e9})
    return bits


def slowest(bits):
    return max(bits, key=lambda item: item["half_ns"])


def earliest(bits):
    return min(bits, key=lambda item: item["first_ns"])


def bit_name(item):
    return f"q{item['bit']} {item['edge']}"


def measure_run(waves, log):
    """Access (slowest bit at 50%) and first change of Q (earliest bit leaving its rail) of one run."""
    bits = []
    try:
        period, vdd = check_reads.settings(waves)
        for edge, op in measured_reads().items():
            bits += read_times(waves, op, edge, vdd, period)
    except check_reads.WaveformError as error:
        raise LoadError(str(error)) from error

    # hold the waveform's crossings to the testbench's measures
    for item in bits:
        printed = energy_split.read_measures(log, f"t_{item['edge']}{item['bit']}", {})["vdd"] * 1e9
        if abs(printed - item["half_ns"]) * 1e3 > AGREE_PS:
            raise LoadError(f"{bit_name(item)} crosses 50% {item['half_ns']:.4f} ns after CLK in the waveform "
                            f"and {printed:.4f} ns in the testbench's measure")
    access = energy_split.read_measures(log, "t_access_ns", {})["vdd"]
    worst = slowest(bits)
    if abs(access - worst["half_ns"]) * 1e3 > AGREE_PS:
        raise LoadError(f"t_access_ns reads {access:.4f} ns against {worst['half_ns']:.4f} ns from the waveform")
    first = earliest(bits)
    drawn = earliest([item for item in bits if item["bit"] == DRAWN_BIT])
    return {"access_ns": access, "access_bit": bit_name(worst), "first_change_ns": first["first_ns"],
            "first_change_bit": bit_name(first), "drawn_first_change_ns": drawn["first_ns"]}


def shortest(rows, mode):
    """The row of the mode's fast corners with the earliest first change of Q."""
    chosen = [row for row in rows if row["mode"] == mode and row["corner"] in FIRST_CORNERS]
    if not chosen:
        raise LoadError(f"no fast-corner run in {mode} mode")
    return min(chosen, key=lambda row: float(row["first_change_ns"]))


def run_point(out, point):
    corner, load_ff = point
    folder = out / f"{corner}_{load_ff:g}ff"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"cload_ff={load_ff:g}", "-j", "1",
               "--out", str(folder)]
    say(f"{corner} with {load_name(load_ff)}")
    code, cpu = energy_modes.timed(command, ROOT, out / f"{corner}_{load_ff:g}ff.log")
    runs = sorted(folder.glob(f"spec/{BENCH}/*/run.log"))
    if code != 0 or len(runs) != 1:
        raise LoadError(f"{corner} with {load_name(load_ff)}: signoff sim exited {code} with {len(runs)} runs, "
                        f"see {out / f'{corner}_{load_ff:g}ff.log'}")
    run = runs[0].parent
    try:
        waves = check_reads.load_waves(run / "waves.txt")
    except check_reads.WaveformError as error:
        raise LoadError(str(error)) from error
    result = measure_run(waves, (run / "run.log").read_text())
    say(f"{corner} with {load_name(load_ff)}: access {result['access_ns']:.4f} ns, first change "
        f"{result['first_change_ns']:.4f} ns, {cpu:.0f} CPU s")
    return result, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/datasheet/load")
    parser.add_argument("--csv", default="doc/output_load.csv")
    parser.add_argument("-j", type=int, default=2, help="runs at a time")
    args = parser.parse_args(argv)
    command = "python3 benches/datasheet/output_load.py " + " ".join(argv if argv is not None else sys.argv[1:])
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    points = energy_modes.corners(CONFIG)

    # run the variant access testbench at each corner and load
    grid = [(corner, load) for corner in ACCESS_CORNERS + FIRST_CORNERS for load in energy_decks.LOADS_FF]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda point: run_point(out, point), grid))
    rows = []
    for (corner, load), (result, cpu) in zip(grid, results):
        point = points[corner]
        rows.append({"mode": energy_modes.mode_name(point["mode"]), "corner": corner, "process": point["process"],
                     "vdd": f"{point['vdd']:g}", "temp": f"{point['temp']:g}", "load": load_name(load),
                     "access_ns": f"{result['access_ns']:.4f}", "access_bit": result["access_bit"],
                     "first_change_ns": f"{result['first_change_ns']:.4f}",
                     "first_change_bit": result["first_change_bit"],
                     "drawn_first_change_ns": f"{result['drawn_first_change_ns']:.4f}", "cpu_s": f"{cpu:.0f}"})

    # table
    with open(ROOT / args.csv, "w", newline="") as handle:
        handle.write(f"# Generated by benches/datasheet/output_load.py ({command}); critical path, extracted column "
                     "15 and replica, columns 0 to 14 cut to the critical row, ctrl and decoder schematics\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    for mode in ("fast", "low"):
        row = shortest(rows, mode)
        say(f"{mode} mode: earliest change of Q {row['first_change_ns']} ns ({row['first_change_bit']}) at "
            f"{row['corner']} with {row['load']}")
    say(f"wrote {args.csv}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (energy_split.SplitError, OSError, KeyError) as error:
        say(f"error: {error}")
        sys.exit(1)

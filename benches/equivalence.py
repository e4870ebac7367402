"""Run whole-macro testbenches at tt with a simulator option beside the default run, and compare them.

Each pair runs side by side, from two copies of the project: one with the testbench as it is, one with
the option added. Both copies may also save extra nodes for a trace; saving a node changes no solution.
The pair is compared by compare_waves' rule (the same bits, every Q and SAE crossing within 10 ps, every
printed figure within 1%), and the CPU time of each signoff sim call, its extraction included, is given.

    python3 benches/equivalence.py --option bypass=1 --bench checker march --out build/equivalence -j 8
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compare_waves  # noqa: E402
import patterns  # noqa: E402
from check_reads import WaveformError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sram16x16.toml"
# the typical conditions of the march and checker rows in each mode
MODES = {"fast": {"mode": "1", "vdd": "1.8", "temp": "27"},
         "low": {"mode": "0", "vdd": "1.4", "temp": "27"}}
OPTION = re.compile(r"^[a-z]+=[0-9.eE+-]+$")


def variant_deck(text, option=None, saves=()):
    """The deck with '.options option' before its saved nodes and saves added to .save and wrdata."""
    lines = text.splitlines()
    save = [i for i, line in enumerate(lines) if line.startswith(".save ")]
    write = [i for i, line in enumerate(lines) if line.startswith("wrdata ")]
    if len(save) != 1 or len(write) != 1:
        raise ValueError("the deck needs one .save line and one wrdata line")
    if option is not None:
        if not OPTION.match(option):
            raise ValueError(f"{option!r} is not NAME=VALUE")
    extra = [name for name in saves if name not in lines[save[0]].split()]
    if extra:
        lines[save[0]] += " " + " ".join(extra)
        lines[write[0]] += " " + " ".join(extra)
    if option is not None:
        lines.insert(save[0], f".options {option}")
    return "\n".join(lines) + "\n"


def copy_tree(destination):
    """The project's files and the drawn layout (build/gds), so that signoff sim runs from the copy."""
    if destination.exists():
        shutil.rmtree(destination)
    if not (ROOT / "build" / "gds").is_dir():
        raise WaveformError("build/gds is missing: run make build first")
    skipped = {".git", "__pycache__", ".pytest_cache"}

    def ignore(folder, names):
        inside_build = Path(folder).resolve() == (ROOT / "build").resolve()
        return [name for name in names if name in skipped or (inside_build and name != "gds")]

    shutil.copytree(ROOT, destination, ignore=ignore)


def run_folder(out):
    folders = [path.parent for path in (out / "spec").glob("*/*/waves.txt")]
    if len(folders) != 1:
        raise WaveformError(f"{out}: {len(folders)} run folders with a waveform file, where one is needed")
    return folders[0]


def run_all(jobs, limit):
    """Run (name, command, cwd) jobs, at most limit at a time; CPU seconds and wall seconds of each."""
    waiting, running, used = list(jobs), {}, {}
    while waiting or running:
        while waiting and len(running) < limit:
            name, command, cwd, log = waiting.pop(0)
            with open(log, "w") as handle:
                process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
            running[process.pid] = (name, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, start = running.pop(pid)
        used[name] = (usage.ru_utime + usage.ru_stime, time.monotonic() - start, os.waitstatus_to_exitcode(status))
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--option", required=True, help="NAME=VALUE added as .options to the second run")
    parser.add_argument("--bench", nargs="+", default=["checker", "march"], choices=["checker", "march"])
    parser.add_argument("--mode", nargs="+", default=["fast", "low"], choices=sorted(MODES))
    parser.add_argument("--save", nargs="*", default=[], help="extra nodes saved in both runs")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)
    variants = {"default": None, "option": args.option}
    jobs = []
    for variant, option in variants.items():
        tree = args.out / "trees" / variant
        copy_tree(tree)
        for bench in args.bench:
            deck = tree / "benches" / f"{bench}.sp"
            deck.write_text(variant_deck(deck.read_text(), option, args.save))
            for mode in args.mode:
                out = (args.out / f"{bench}_{mode}_{variant}").resolve()
                if out.exists():
                    shutil.rmtree(out)
                at = [word for key, value in MODES[mode].items() for word in ("--at", f"{key}={value}")]
                command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", *at, "--out", str(out)]
                jobs.append(((bench, mode, variant), command, tree, args.out / f"{bench}_{mode}_{variant}.log"))
    # pairs next to each other, so that each pair runs side by side
    jobs.sort(key=lambda job: (job[0][0], job[0][1]))
    used = run_all(jobs, args.j)
    failed = False
    lines = [f"equivalence: .options {args.option} against the default, at tt, -j {args.j}"]
    for bench in args.bench:
        for mode in args.mode:
            cpu = {v: used[(bench, mode, v)] for v in variants}
            lines.append(f"{bench} {mode}: default {cpu['default'][0]:.0f} CPU s ({cpu['default'][1]:.0f} s wall), "
                         f"with {args.option} {cpu['option'][0]:.0f} CPU s ({cpu['option'][1]:.0f} s wall)")
            try:
                first = run_folder(args.out / f"{bench}_{mode}_default")
                second = run_folder(args.out / f"{bench}_{mode}_option")
                result = compare_waves.compare(first, second, patterns.PATTERNS[bench]())
            except WaveformError as error:
                lines.append(f"  comparison failed: {error}")
                failed = True
                continue
            lines += ["  " + line for line in compare_waves.report(result)]
    text = "\n".join(lines) + "\n"
    (args.out / "equivalence.txt").write_text(text)
    print(text, end="")
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

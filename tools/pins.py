"""Check that the pinned Python packages are installed at their pinned versions.

Exits 0 when every pin of the list is met, and 1, naming each package that is missing or at another
version, when one is not. A line that is neither a comment nor NAME==VERSION is an error (exit 2).
"""

import argparse
import re
import sys
from importlib import metadata

PIN = re.compile(r"^([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!-]+)$")


class PinError(ValueError):
    pass


def read_pins(text):
    """(name, version) of each pin, in the order of the list."""
    pins = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = PIN.match(line)
        if not match:
            raise PinError(f"line {number}: {line!r} is not NAME==VERSION")
        pins.append((match.group(1), match.group(2)))
    if not pins:
        raise PinError("the list holds no pin")
    return pins


def unmet(pins, installed=None):
    """Pins not met, each as (name, wanted, found or None)."""
    if installed is None:
        def installed(name):
            try:
                return metadata.version(name)
            except metadata.PackageNotFoundError:
                return None
    misses = []
    for name, wanted in pins:
        found = installed(name)
        if found != wanted:
            misses.append((name, wanted, found))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("pins", help="the list of pins (requirements.txt)")
    args = parser.parse_args(argv)
    try:
        with open(args.pins, encoding="utf-8") as handle:
            pins = read_pins(handle.read())
    except (OSError, PinError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 2
    misses = unmet(pins)
    for name, wanted, found in misses:
        print(f"pins: {name} {wanted} wanted, {'missing' if found is None else found + ' installed'}")
    if not misses:
        print(f"pins: all {len(pins)} packages at their pinned versions")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

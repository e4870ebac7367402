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
                      Op("read", 15, ALL_ONES)] + idle(1)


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

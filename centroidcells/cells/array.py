from collections import Counter
from dataclasses import dataclass
from typing import NamedTuple

DUMMY = "D"


class Unit(NamedTuple):
    drain: str
    gate: str
    source: str


class Instance(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float


@dataclass(frozen=True)
class Block:
    """Rows of one unit size whose letters share one net map; rows are listed from the bottom up."""
    name: str
    prefix: str
    rows: tuple
    units: dict
    w: float
    l: float


@dataclass(frozen=True)
class Array:
    """Blocks stacked from the bottom up, every unit of one device kind with its body on the body net.

    The body net is the rail unless the array sits in a well of its own.
    Dummies (D) have drain, gate and source on the body net, so LVS drops them.
    A tap strip of the given ring kind, tied to the body net, runs between blocks.
    """
    role: str
    rail: str
    blocks: tuple
    centroid: bool = False
    matched: tuple = ()
    tap: str = None
    body: str = None

    def __post_init__(self):
        if self.body is None:
            object.__setattr__(self, "body", self.rail)

    def unit(self, block, letter):
        return Unit(self.body, self.body, self.body) if letter == DUMMY else block.units[letter]


def check(kit, array, what):
    """Raise ValueError (SizeError for sizes) on a pattern or unit the array cannot be built from."""
    device = kit.device(array.role)
    for block in array.blocks:
        where = f"{what} {block.name}"
        device.check(block.w, block.l, f"{where} unit")
        if not block.rows:
            raise ValueError(f"{where}: no rows")
        if DUMMY in block.units:
            raise ValueError(f"{where}: letter {DUMMY} is the dummy and cannot carry nets")
        if len({len(row) for row in block.rows}) != 1:
            raise ValueError(f"{where}: rows {', '.join(block.rows)} differ in length")
        for row in block.rows:
            unknown = sorted(set(row) - set(block.units) - {DUMMY})
            if unknown:
                raise ValueError(f"{where}: unknown letter {', '.join(unknown)} in row {row}; "
                                 f"the letters are {', '.join(sorted(block.units))} and {DUMMY}")
            if len(row) < 3 or row[0] != DUMMY or row[-1] != DUMMY or DUMMY in row[1:-1]:
                raise ValueError(f"{where}: row {row} must have a dummy at both ends and none inside")
        counts = Counter(letter for row in block.rows for letter in row if letter != DUMMY)
        if array.matched:
            for letter in array.matched:
                if counts[letter] % 2:
                    raise ValueError(f"{where}: letter {letter} has an odd count of {counts[letter]} units, "
                                     f"where {', '.join(array.matched)} need equal even counts")
            if len({counts[letter] for letter in array.matched}) != 1:
                found = ", ".join(f"{letter} {counts[letter]}" for letter in array.matched)
                raise ValueError(f"{where}: unequal unit counts ({found}), where they must be equal")
        if array.centroid:
            check_centroid(block, counts, where)


def check_centroid(block, counts, where):
    """Every letter's units must centre on the middle of the block, in both directions."""
    rows, columns = len(block.rows), len(block.rows[0])
    middle = ((columns - 1) / 2, (rows - 1) / 2)
    for letter in sorted(counts):
        spots = [(column, row) for row, text in enumerate(block.rows)
                 for column, found in enumerate(text) if found == letter]
        centre = (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
        if any(abs(a - b) > 1e-9 for a, b in zip(centre, middle)):
            raise ValueError(f"{where}: rows {' over '.join(reversed(block.rows))} are not symmetric about "
                             f"their centre; letter {letter} centres at column {centre[0]:g}, row {centre[1]:g} "
                             f"against column {middle[0]:g}, row {middle[1]:g}")


def instances(array):
    """Every unit as a device, dummies included, named by block prefix, letter and count."""
    found = []
    count = Counter()
    for block in array.blocks:
        for row in block.rows:
            for letter in row:
                count[block.prefix, letter] += 1
                nets = array.unit(block, letter)
                found.append(Instance(f"X{block.prefix}{letter}{count[block.prefix, letter]}",
                                      nets.drain, nets.gate, nets.source, array.body, block.w, block.l))
    return found


def centroid_offset(block, first, second):
    """Distance between the centres of two letters of a block, in unit pitches (columns, rows)."""
    def centre(letter):
        spots = [(column, row) for row, text in enumerate(block.rows)
                 for column, found in enumerate(text) if found == letter]
        if not spots:
            raise ValueError(f"letter {letter} is not in rows {', '.join(block.rows)}")
        return (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))

    (x1, y1), (x2, y2) = centre(first), centre(second)
    return (x2 - x1, y2 - y1)

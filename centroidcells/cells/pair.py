from .array import Array, Block, Unit

CELL = "matched_pair"
PORTS = ("inp", "inn", "outp", "outn", "tail")
TAIL = "tail"

# rows from the bottom up, four units a side
ROWS = ("DBAABD", "DABBAD")


def ports(cell=CELL):
    return list(PORTS)


def design(kit, cell=CELL):
    """The pair as an array: A takes inp to outp, B takes inn to outn, sources and n-well on the tail."""
    sizes = kit.cell(cell)
    units = {"A": Unit("outp", "inp", TAIL), "B": Unit("outn", "inn", TAIL)}
    block = Block("input", "M", ROWS, units, sizes["w"], sizes["l"])
    return Array("pmos", TAIL, (block,), centroid=True, matched=("A", "B"), body=TAIL)


def rings(kit, cell=CELL):
    return list(kit.cell(cell)["rings"])

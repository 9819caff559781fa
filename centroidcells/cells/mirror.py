import re

from .array import Array, Block, Unit

FAMILIES = ("simple", "cascode")
STYLES = ("ic", "cc")
KINDS = {"n": ("nmos", "vss"), "p": ("pmos", "vdd")}
CELLS = tuple(f"mirror_{family}_{style}_{kind}" for family in FAMILIES for style in STYLES for kind in KINDS)

# rows from the bottom up, four units a side
PATTERNS = {"ic": ("DABABABABD",), "cc": ("DBAABD", "DABBAD")}


def parse(cell):
    match = re.fullmatch(r"mirror_(simple|cascode)_(ic|cc)_([np])", cell)
    if not match:
        raise KeyError(f"{cell} is not a mirror cell")
    return match.groups()


def ports(cell):
    family, _, kind = parse(cell)
    rail = KINDS[kind][1]
    return ["in", "out", "vcas", rail] if family == "cascode" else ["in", "out", rail]


def design(kit, cell):
    """The mirror as an array: A is the input diode, B the output, cascodes (if any) above."""
    family, style, kind = parse(cell)
    role, rail = KINDS[kind]
    sizes = kit.cell(cell)
    rows = PATTERNS[style]
    if family == "simple":
        blocks = (Block("mirror", "M", rows, {"A": Unit("in", "in", rail), "B": Unit("out", "in", rail)},
                        sizes["w"], sizes["l"]),)
    else:
        blocks = (
            Block("mirror", "M", rows, {"A": Unit("inner_in", "in", rail), "B": Unit("inner_out", "in", rail)},
                  sizes["w"], sizes["l"]),
            Block("cascode", "C", rows, {"A": Unit("in", "vcas", "inner_in"), "B": Unit("out", "vcas", "inner_out")},
                  sizes["cascode_w"], sizes["cascode_l"]),
        )
    return Array(role, rail, blocks, centroid=style == "cc", matched=("A", "B"), tap=sizes["rings"][0])


def rings(kit, cell):
    return list(kit.cell(cell)["rings"])

from functools import partial

from ..cells import mirror
from .array import generate_cell


def generate(cell, kit, gds, folder):
    return generate_cell(kit, gds, folder, cell, mirror.design(kit, cell), mirror.ports(cell),
                         mirror.rings(kit, cell))


GENERATORS = {cell: partial(generate, cell) for cell in mirror.CELLS}

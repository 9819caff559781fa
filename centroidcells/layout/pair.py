from ..cells import pair
from .array import generate_cell


def generate(kit, gds, folder, cell=pair.CELL):
    # the n-well ring is the tail's tap
    return generate_cell(kit, gds, folder, cell, pair.design(kit, cell), pair.ports(cell), pair.rings(kit, cell))

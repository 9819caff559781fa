from functools import partial
from pathlib import Path

from ..cells import mirror
from .array import place
from .geometry import Rect
from .magic import Script, run_magic
from .ring import draw_ring


def generate(cell, kit, gds, folder):
    array = mirror.design(kit, cell)
    script = Script(kit)
    script.start(cell)
    placed = place(script, kit, array, folder, cell,
                   labels=[port for port in mirror.ports(cell) if port != array.rail])

    # the rail's spine runs on to the centre line of the ring, which carries its label
    spine = placed.spines[array.rail]
    for kind in mirror.rings(kit, cell):
        outer = draw_ring(script, kit, kind, placed.inner, array.rail)
        band = max(width for _, width in kit.ring(kind)["layers"])
        centre = outer.grown(-band / 2)
        script.paint(kit.layers["metal1"], Rect(spine.x1, centre.y1, spine.x2, centre.y2))

    script.write_gds(Path(gds).resolve())
    run_magic(kit, script.text(), folder, cell)
    return Path(gds)


GENERATORS = {cell: partial(generate, cell) for cell in mirror.CELLS}

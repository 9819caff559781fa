from pathlib import Path

from ..cells import pair
from .array import place
from .geometry import Rect
from .magic import Script, run_magic
from .ring import draw_ring


def generate(kit, gds, folder, cell=pair.CELL):
    array = pair.design(kit, cell)
    script = Script(kit)
    script.start(cell)
    placed = place(script, kit, array, folder, cell,
                   labels=[port for port in pair.ports(cell) if port != array.body])

    # the n-well ring is the tail's tap, and the tail's spine runs on to its centre line
    spine = placed.spines[array.body]
    for kind in pair.rings(kit, cell):
        outer = draw_ring(script, kit, kind, placed.inner, array.body)
        band = max(width for _, width in kit.ring(kind)["layers"])
        centre = outer.grown(-band / 2)
        script.paint(kit.layers["metal1"], Rect(spine.x1, centre.y1, spine.x2, centre.y2))

    script.write_gds(Path(gds).resolve())
    run_magic(kit, script.text(), folder, cell)
    return Path(gds)

from pathlib import Path

from .geometry import Rect, bounding
from .magic import MagicError, Script, make_devices, run_magic
from .ring import draw_ring

CELL = "sample_switch"


def sizes(kit):
    """Main switch and half-size dummy sizes, checked against the kit's minimum."""
    cell = kit.cell(CELL)
    nmos = kit.device("nmos")
    main = {"w": cell["w"], "l": cell["l"]}
    dummy = {"w": kit.snap(cell["w"] / 2), "l": cell["l"]}
    if abs(2 * dummy["w"] - main["w"]) > 1e-9:
        raise ValueError(f"{kit.name}: {CELL} W {main['w']:g} um has no half on the {kit.grid:g} um grid")
    nmos.check(main["w"], main["l"], f"{CELL} main switch")
    nmos.check(dummy["w"], dummy["l"], f"{CELL} dummy switch")
    return main, dummy


def generate(kit, gds, folder):
    main_size, dummy_size = sizes(kit)
    nmos = kit.device("nmos")
    cells = make_devices(kit, {
        f"{CELL}_main": (nmos, dict(main_size, nf=1, topc=1, botc=0)),
        f"{CELL}_dummy": (nmos, dict(dummy_size, nf=1, topc=0, botc=1)),
    }, folder)
    main, dummy = cells[f"{CELL}_main"], cells[f"{CELL}_dummy"]
    for cell in (main, dummy):
        if len(cell.terminals) != 2 or len(cell.gates) != 1:
            raise MagicError(f"{kit.name}: {cell.name} has {len(cell.terminals)} diffusion contacts and "
                             f"{len(cell.gates)} gate pads, where the generator expects 2 and 1")

    metal = kit.layers["metal1"]
    wire = kit.rules["wire_width"]
    gap = kit.rules["device_gap"]
    space = kit.rules["metal1_space"]

    # dummy on g1, main switch, dummy on x, diffusions centred on y = 0
    x_main = 0.0
    x_g1 = kit.snap(main.bbox.x1 - gap - dummy.bbox.x2)
    x_x = kit.snap(main.bbox.x2 + gap - dummy.bbox.x1)
    placed = [(dummy, x_g1), (main, x_main), (dummy, x_x)]

    def lift(cell):
        return kit.snap(-cell.terminals[0].cy)

    def at(rect, cell, x):
        return rect.moved(x, lift(cell))

    script = Script(kit)
    script.start(CELL)
    for cell, x in placed:
        script.place(cell.name, x, lift(cell))

    # g1 and x bars on the centre line, joining each dummy's both sides to the switch
    half = kit.snap(wire / 2)
    g1_bar = Rect(at(dummy.terminals[0], dummy, x_g1).x1, -half, at(main.terminals[0], main, x_main).x2, half)
    x_bar = Rect(at(main.terminals[-1], main, x_main).x1, -half, at(dummy.terminals[-1], dummy, x_x).x2, half)
    if x_bar.x1 - g1_bar.x2 < space:
        raise ValueError(f"{kit.name}: g1 and x bars are {x_bar.x1 - g1_bar.x2:.3f} um apart")
    script.pin("g1", metal, g1_bar)
    script.pin("x", metal, x_bar)

    devices = bounding(at(cell.bbox, cell, x) for cell, x in placed)

    # wires meet a gate pad only on its outer edge, clear of the contact under it
    overlap = kit.snap(kit.rules["pad_overlap"])

    # cp rises from the switch's top gate pad
    pad = at(main.gates[-1], main, x_main)
    top = kit.snap(devices.y2 + space + wire)
    script.pin("cp", metal, Rect(pad.x1, pad.y2 - overlap, pad.x2, top))

    # cpb joins both dummies' bottom gate pads under the row
    left, right = at(dummy.gates[0], dummy, x_g1), at(dummy.gates[0], dummy, x_x)
    bottom = kit.snap(devices.y1 - space - wire)
    for pad in (left, right):
        script.paint(metal, Rect(pad.x1, bottom, pad.x2, pad.y1 + overlap))
    script.pin("cpb", metal, Rect(left.x1, bottom, right.x2, bottom + wire))

    inner = Rect(devices.x1, bottom, devices.x2, top)
    draw_ring(script, kit, "psub", inner, "vss")

    script.write_gds(Path(gds).resolve())
    run_magic(kit, script.text(), folder, CELL)
    return Path(gds)

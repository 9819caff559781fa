from pathlib import Path

import klayout.db as db

from ..cells import copier
from .geometry import Rect, bounding
from .magic import Script, make_devices, run_magic
from .ring import draw_ring
from .wiring import LANDING, PLATE_WIRE, Wiring, layer, needed, read_pins, read_plates, read_top, ring_centre, stack

SWITCH_ROLES = ("a", "b", "on", "off")


def unit_name(cell):
    return f"{cell.name}_cs"


def plate_extent(kit, gds, cell):
    """The extent of a cell's capacitor plates and their metals, from its GDS."""
    layout, top = read_top(kit, gds, cell)
    found = db.Region()
    for pair in kit.data["gds"]["plates"]:
        index = layout.find_layer(*pair)
        if index is not None:
            found.insert(top.begin_shapes_rec(index))
    if found.is_empty():
        raise ValueError(f"{kit.name}: {cell} has no capacitor plates in {gds}")
    box = found.bbox().to_dtype(layout.dbu)
    return Rect(box.left, box.bottom, box.right, box.top)


def across(kit, name, west, east, width, spacing):
    """How many storage units fit side by side from west, each followed by the spacing, before east."""
    count = int((east - west + 1e-9) // (width + spacing))
    if count < 1:
        raise ValueError(f"{kit.name}: {name} finds no room for a storage unit west of the grgc's capacitors")
    return count


def generate(cell, gds, folder):
    kit = cell.kit
    name = cell.name
    folder = Path(folder)
    units = copier.storage(cell)
    if not units:
        raise ValueError(f"{kit.name}: {name} needs at least one storage capacitor unit, "
                         f"but storage_units is {cell.params['storage_units']}")
    mim = kit.device("mim")
    unit = units[0]
    mim.check(unit.w, unit.l, f"{name} storage unit")
    drawn_as = {(capacitor.top, capacitor.bottom, capacitor.w, capacitor.l) for capacitor in units}
    if drawn_as != {("g1", "vss", unit.w, unit.l)}:
        raise ValueError(f"{kit.name}: {name} draws its storage as equal units from g1 to vss")

    # subcells from their own generators; the switch's pins are read by their roles
    core, sampler = cell.children
    grgc_gds = core.layout(folder / core.name / f"{core.name}.gds", folder / core.name)
    switch_gds = sampler.layout(folder / sampler.name / f"{sampler.name}.gds", folder / sampler.name)
    grgc_box, grgc_pins = read_pins(kit, grgc_gds, core.name)
    switch_box, found = read_pins(kit, switch_gds, sampler.name)
    needed(kit, grgc_pins, core.ports, core.name)
    needed(kit, found, sampler.ports, sampler.name)
    pins = sampler.params["pins"]
    switch_pins = {net: found[pins[role]] for role, net in zip(SWITCH_ROLES, ("g1", "x", "cp", "cpb"))}
    switch_pins["vss"] = found["vss"]

    storage_cell = unit_name(cell)
    drawn = make_devices(kit, {storage_cell: (mim, {"w": unit.w, "l": unit.l})}, folder)
    plates = read_plates(kit, folder / f"{drawn[storage_cell].name}.mag")
    top_metal = layer(kit, "metal", plates.metal + 1)

    gap = kit.rules["device_gap"]
    metal1 = kit.layers["metal1"]
    wiring = Wiring(kit, name)
    half, pitch, edge = wiring.half, wiring.pitch, wiring.edge

    # the switch west of the grgc, mirrored so that its g1 side faces the grgc, on the line of the grgc's g1 pin
    g1_pin, x_pin = grgc_pins["g1"], grgc_pins["x"]
    y_g1 = kit.snap(g1_pin.cy)
    x_switch = kit.snap(grgc_box.x1 - 2 * gap + switch_box.x1)

    def flip(rect):
        return Rect(x_switch - rect.x2, y_g1 + rect.y1, x_switch - rect.x1, y_g1 + rect.y2)

    switch_extent = flip(switch_box)
    switch = {net: flip(rect) for net, rect in switch_pins.items()}

    script = Script(kit)
    script.line(f"gds read {Path(grgc_gds).resolve()}")
    script.line(f"gds read {Path(switch_gds).resolve()}")
    script.start(name)
    script.place(core.name, 0, 0)
    script.line(f"getcell {sampler.name} h child 0 0 parent {x_switch:.3f} {y_g1:.3f}")
    script.line(f"identify {sampler.name}_h")

    # g1 on one second-metal track from the switch into the grgc, rising to the plates between the two
    g1 = wiring.track("g1", y_g1)
    g1.vias.update({kit.snap(switch["g1"].x2 - edge), kit.snap(g1_pin.cx)})

    # x leaves the switch westward and climbs to the grgc's x pin
    x_riser = wiring.line("x", switch_extent.x1 - gap - half)
    x_low = wiring.track("x", y_g1)
    x_low.vias.add(kit.snap(switch["x"].x1 + edge))
    wiring.join(x_low, x_riser)
    x_high = wiring.track("x", x_pin.cy)
    wiring.join(x_high, x_riser)

    # the grgc's x pin is narrower than a wire, so a short line of wire width takes the via
    wiring.join(x_high, wiring.line("x", x_pin.cx, x_high.at))

    # clocks leave westward to their pins, over the x riser
    x_port = x_riser.at - pitch
    cp_pin, cpb_bar = switch["cp"], switch["cpb"]
    cp = wiring.track("cp", cp_pin.y2 - edge)
    cp.vias.add(kit.snap(cp_pin.cx))
    cp_line = wiring.line("cp", x_port, cp.at + LANDING)
    wiring.join(cp, cp_line)
    cpb = wiring.track("cpb", cpb_bar.cy)
    cpb.vias.add(kit.snap(cpb_bar.x1 + edge))
    cpb_line = wiring.line("cpb", x_port, cpb.at - LANDING)
    wiring.join(cpb, cpb_line)

    # storage units in rows over the grgc's arrays, west of its own capacitors, with their bottom plates on vss
    # between g1 on the top plates and the wiring below; each column of units drops to a link of plate metal
    # under the first row, which keeps above the switch and its clocks, and the link reaches g1 through a
    # stack between the switch and the grgc
    above = bounding([grgc_box, switch_extent] + wiring.bounds())
    taken = plate_extent(kit, grgc_gds, core.name)
    spacing = 4 * gap
    clocks = bounding([switch_extent] + [wiring.rect(wire) for wire in (cp, cp_line, cpb, cpb_line)])
    x_stack = kit.snap((switch_extent.x2 + grgc_box.x1) / 2)
    y_link = kit.snap(clocks.y2 + spacing + PLATE_WIRE / 2)
    west = kit.snap(above.x1 - plates.bbox.x1)
    columns = across(kit, name, above.x1, taken.x1, plates.bbox.width, spacing)
    placed, plate_metal, drops = [], [], {}
    for index in range(len(units)):
        row, column = divmod(index, columns)
        x_unit = kit.snap(west + column * (plates.bbox.width + spacing))
        y_unit = kit.snap(y_link + PLATE_WIRE / 2 + spacing - plates.bbox.y1 + row * (plates.bbox.height + spacing))
        script.place(storage_cell, x_unit, y_unit)
        top = plates.top.moved(x_unit, y_unit)
        placed.append((plates.bbox.moved(x_unit, y_unit), plates.bottom.moved(x_unit, y_unit)))
        x = kit.snap(top.x1 + PLATE_WIRE / 2 + LANDING / 2)
        drops[x] = max(drops.get(x, top.y1), top.y1 + PLATE_WIRE)
    for x, y in drops.items():
        plate_metal.append(Rect(x - PLATE_WIRE / 2, y_link - PLATE_WIRE / 2, x + PLATE_WIRE / 2, y))

    stack(script, kit, x_stack, y_g1, 2, plates.metal + 1)
    plate_metal += [Rect(x_stack - PLATE_WIRE / 2, y_g1 - PLATE_WIRE / 2, x_stack + PLATE_WIRE / 2, y_link),
                    Rect(min(x_stack, *drops) - PLATE_WIRE / 2, y_link - PLATE_WIRE / 2,
                         max(x_stack, *drops) + PLATE_WIRE / 2, y_link + PLATE_WIRE / 2)]
    for rect in plate_metal:
        script.paint(top_metal, rect)

    wiring.check()
    wiring.paint(script)

    # substrate ring on vss, strapped to both subcell rings and to the bottom plates, row by row
    inner = bounding([above] + plate_metal + [box for box, _ in placed])
    outer = draw_ring(script, kit, "psub", inner, "vss")
    centre = ring_centre(kit, "psub", outer)
    west_ring, east_ring = switch["vss"], grgc_pins["vss"]
    for x, ring in ((west_ring.x1 + half, west_ring), (east_ring.x2 - half, east_ring)):
        x = kit.snap(x)
        script.paint(metal1, Rect(x - half, centre.y1 - half, x + half, ring.y2))
    plate = layer(kit, "metal", plates.metal)
    for index, (_, bottom) in enumerate(placed):
        x = kit.snap(bottom.cx)
        if index < columns:
            script.paint(plate, Rect(x - LANDING / 2, centre.y1 - LANDING / 2, x + LANDING / 2, bottom.y1 + LANDING))
            stack(script, kit, x, centre.y1, 1, plates.metal)
        else:
            below = placed[index - columns][1]
            script.paint(plate, Rect(x - LANDING / 2, below.y2 - LANDING, x + LANDING / 2, bottom.y1 + LANDING))

    # ports, and g1 for the benches' probe
    for net, rect in (("x", wiring.rect(x_riser)), ("cp", wiring.rect(cp_line)), ("cpb", wiring.rect(cpb_line)),
                      ("ibias", grgc_pins["ibias"]), ("vdd", grgc_pins["vdd"])):
        script.pin(net, metal1, rect)
    script.paint(metal1, g1_pin)
    script.line(f"label g1 c {metal1}")

    script.write_gds(Path(gds).resolve())
    run_magic(kit, script.text(), folder, name)
    return Path(gds)

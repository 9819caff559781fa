from dataclasses import dataclass

from ..cells.array import check
from pathlib import Path

from .geometry import Rect, bounding
from .magic import MagicError, Script, make_devices, run_magic
from .ring import draw_ring


@dataclass
class Placed:
    inner: Rect
    spines: dict


def ordered(items):
    return list(dict.fromkeys(items))


def unit_cells(kit, array, folder, cell):
    device = kit.device(array.role)
    wanted = {f"{cell}_{block.name}": (device, {"w": block.w, "l": block.l, "nf": 1, "topc": 1, "botc": 0})
              for block in array.blocks}
    drawn = make_devices(kit, wanted, folder)
    for unit in drawn.values():
        if len(unit.terminals) != 2 or len(unit.gates) != 1:
            raise MagicError(f"{kit.name}: {unit.name} has {len(unit.terminals)} diffusion contacts and "
                             f"{len(unit.gates)} gate pads, where the array expects 2 and 1")
    return {block.name: drawn[f"{cell}_{block.name}"] for block in array.blocks}


def place(script, kit, array, folder, cell, labels=()):
    """Place every unit of the array and wire each one by its letter.

    Each unit sits in its own diffusion.  Source and drain drop on first metal to
    second-metal tracks under the row and the gate rises to tracks over it; every
    net's tracks meet on a first-metal spine beside the array.  Nets in labels are
    made ports on their spine.
    """
    check(kit, array, cell)
    units = unit_cells(kit, array, folder, cell)

    rules = kit.rules
    metal1, metal2, via = kit.layers["metal1"], kit.layers["metal2"], kit.layers["via1"]
    half = kit.snap(rules["wire_width"] / 2)
    cut = kit.snap(rules["via1_size"] / 2)
    end = rules["via1_end"]
    gap = rules["device_gap"]
    overlap = rules["pad_overlap"]
    track_pitch = kit.snap(2 * half + rules["metal2_space"])
    spine_pitch = kit.snap(2 * half + rules["metal1_space"])

    strip = kit.ring(array.tap)["layers"] if array.tap else []
    band = max((width for _, width in strip), default=0)

    devices = []
    tracks = []
    drops = []
    strips = []
    y = 0.0
    for number, block in enumerate(array.blocks):
        if number and strip:
            strips.append(kit.snap(y + band / 2))
            y = strips[-1] + band / 2 + gap
        unit = units[block.name]
        pitch = kit.snap(unit.bbox.width + gap)
        for row in block.rows:
            nets = [array.unit(block, letter) for letter in row]
            lower = ordered(net for unit_nets in nets for net in (unit_nets.source, unit_nets.drain))
            upper = ordered(unit_nets.gate for unit_nets in nets)

            # tracks under the row, the first net nearest the devices
            lower_y = {net: kit.snap(y + half + (len(lower) - 1 - index) * track_pitch)
                       for index, net in enumerate(lower)}
            base = kit.snap(max(lower_y.values()) + half + gap - unit.bbox.y1)
            start = kit.snap((len(row) - 1) * pitch / 2)
            top = base + unit.bbox.y2
            upper_y = {net: kit.snap(top + gap + half + index * track_pitch) for index, net in enumerate(upper)}
            row_tracks = {("lower", net): (lower_y[net], []) for net in lower}
            row_tracks.update({("upper", net): (upper_y[net], []) for net in upper})

            for index, unit_nets in enumerate(nets):
                x = kit.snap(index * pitch - start - unit.bbox.cx)
                script.place(unit.name, x, base)
                devices.append(unit.bbox.moved(x, base))
                source, drain = (pad.moved(x, base) for pad in unit.terminals)
                for net, pad in ((unit_nets.source, source), (unit_nets.drain, drain)):
                    level, xs = row_tracks["lower", net]
                    centre = kit.snap(pad.cx)
                    drops.append(Rect(centre - half, level - cut - end, centre + half, pad.y1 + overlap))
                    xs.append(centre)
                gate = unit.gates[-1].moved(x, base)
                level, xs = row_tracks["upper", unit_nets.gate]
                centre = kit.snap(gate.cx)
                drops.append(Rect(centre - half, gate.y2 - overlap, centre + half, level + cut + end))
                xs.append(centre)

            tracks.extend((net, level, xs) for (_, net), (level, xs) in row_tracks.items())
            y = max(upper_y.values()) + half + gap

    # spines beside the array, alternately left and right, the body net's innermost on the left
    area = bounding(devices)
    spine_x = {}
    for index, net in enumerate(ordered([array.body] + [net for net, _, _ in tracks])):
        step = index // 2
        if index % 2 == 0:
            spine_x[net] = kit.snap(area.x1 - gap - half - step * spine_pitch)
        else:
            spine_x[net] = kit.snap(area.x2 + gap + half + step * spine_pitch)

    spines = {}
    vias = []
    wires = []
    for net, level, xs in tracks:
        xs = xs + [spine_x[net]]
        wires.append(Rect(min(xs) - cut - end, level - half, max(xs) + cut + end, level + half))
        vias.extend(Rect(x - cut, level - cut, x + cut, level + cut) for x in xs)
    for net, x in spine_x.items():
        levels = [level for name, level, _ in tracks if name == net]
        low, high = min(levels) - cut - end, max(levels) + cut + end
        if high - low < 4 * half:
            middle = (low + high) / 2
            low, high = kit.snap(middle - 2 * half), kit.snap(middle + 2 * half)
        spines[net] = Rect(x - half, low, x + half, high)

    # tap strips between blocks, each layer inset at the ends as in the ring, reach the body net's spine
    body = spines[array.body]
    for centre in strips:
        for layer, width in strip:
            inset = kit.snap((band - width) / 2)
            script.paint(layer, Rect(body.x1 + inset, centre - width / 2, area.x2 - inset, centre + width / 2))

    for rect in drops + list(spines.values()):
        script.paint(metal1, rect)
    for rect in wires:
        script.paint(metal2, rect)
    for rect in vias:
        script.paint(via, rect)
    for net in labels:
        if net not in spines:
            raise ValueError(f"{cell}: port {net} is on no unit of the array")
        script.box(spines[net])
        script.line(f"label {net} c {metal1}")
        script.line("port make")

    return Placed(bounding(devices + wires + list(spines.values())), spines)


def generate_cell(kit, gds, folder, cell, array, ports, rings):
    """A cell that is one array in its rings: the ring's net is the array's body, whose spine runs on to it."""
    script = Script(kit)
    script.start(cell)
    placed = place(script, kit, array, folder, cell, labels=[port for port in ports if port != array.body])
    spine = placed.spines[array.body]
    for kind in rings:
        outer = draw_ring(script, kit, kind, placed.inner, array.body)
        band = max(width for _, width in kit.ring(kind)["layers"])
        centre = outer.grown(-band / 2)
        script.paint(kit.layers["metal1"], Rect(spine.x1, centre.y1, spine.x2, centre.y2))
    script.write_gds(Path(gds).resolve())
    run_magic(kit, script.text(), folder, cell)
    return Path(gds)

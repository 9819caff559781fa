import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import run_tool
from .geometry import Rect, merge_touching

# Magic reports most command errors on its output and carries on, so the log is read as well
LOG_ERRORS = re.compile(
    r"Unrecognized layer|Invalid layer|Couldn't find|No such cell|Cannot find|Error|"
    r"not a valid|Unknown command|invalid command name|centroidcells: magic stopped",
)
MAGIC_TIMEOUT = 600


class MagicError(RuntimeError):
    pass


def load_from_gds(gds, cell):
    """Magic Tcl that reads a GDS file and loads its cell of that name, and stops when the file has none."""
    return (
        f"gds read {{{Path(gds).resolve()}}}\n"
        f"if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{\n"
        f"    error \"{Path(gds).name} has no cell {cell}\"\n"
        f"}}\n"
        f"load {cell} -silent\n"
    )


def run_magic(kit, body, folder, name):
    """Run one Tcl body in batch Magic in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(body)
    wrapper = folder / f"{name}.run.tcl"
    wrapper.write_text(
        f"if {{[catch {{source {name}.tcl}} message]}} {{\n"
        f"    puts \"centroidcells: magic stopped: $message\"\n"
        f"    exit 1\n"
        f"}}\n"
        f"quit -noprompt\n"
    )
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc), wrapper.name]
    return run_tool(command, folder, f"{name}.log", MagicError, LOG_ERRORS, MAGIC_TIMEOUT)


def read_mag(path, unit_um):
    """Paint rectangles of a .mag file by layer, in um.

    unit_um is the unit of a file at magscale 1 2, as the transistor generators write them; a file
    with another magscale, or none (the SG13G2 MIM generator's), is scaled to match.
    """
    layers = {}
    current = None
    unit = unit_um * 2
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("magscale "):
            fields = line.split()
            if len(fields) != 3 or not all(field.isdigit() and int(field) > 0 for field in fields[1:]):
                raise MagicError(f"{path}:{number}: unreadable magscale line: {line!r}")
            unit = unit_um * 2 * int(fields[1]) / int(fields[2])
            continue
        heading = re.fullmatch(r"<< (\S+) >>", line.strip())
        if heading:
            current = heading.group(1)
            continue
        if line.startswith("rect ") and current not in (None, "checkpaint"):
            fields = line.split()
            if len(fields) != 5:
                raise MagicError(f"{path}:{number}: unreadable rect line: {line!r}")
            x1, y1, x2, y2 = (int(value) * unit for value in fields[1:])
            layers.setdefault(current, []).append(Rect(x1, y1, x2, y2))
    if not layers:
        raise MagicError(f"{path}: no paint found")
    return layers


@dataclass
class DeviceCell:
    """A device drawn by the kit's generator, with its first-metal terminals about its origin."""
    name: str
    bbox: Rect
    gates: list = field(default_factory=list)
    terminals: list = field(default_factory=list)


def device_from_mag(path, kit, name):
    layers = read_mag(path, kit.data["mag_unit_um"])
    metal = [rect for layer in kit.layers["metal1_types"] for rect in layers.get(layer, [])]
    contacts = layers.get(kit.layers["gate_contact"], [])
    paint = [rect for rects in layers.values() for rect in rects]
    bbox = paint[0]
    for rect in paint[1:]:
        bbox = bbox.union(rect)
    gates, terminals = [], []
    for group in merge_touching(metal):
        (gates if any(group.overlaps(c) for c in contacts) else terminals).append(group)
    gates.sort(key=lambda r: (r.cy, r.cx))
    terminals.sort(key=lambda r: r.cx)
    return DeviceCell(name, bbox, gates, terminals)


def make_devices(kit, devices, folder):
    """Draw each device with the kit's generator under a fixed cell name.

    devices maps a cell name to (Device, parameters); returns DeviceCell by name.
    """
    script = Script(kit)
    script.line("load centroidcells_scratch -silent")
    for index, (name, (device, params)) in enumerate(sorted(devices.items())):
        merged = dict(device.options)
        merged.update(params)
        device.check(merged["w"], merged["l"], name)
        words = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                         for key, value in merged.items())
        script.line("box values 0 0 0 0")
        script.line(f"magic::gencell {device.gencell} dev{index} {words}")
        script.line(f"cellname rename [instance list celldef dev{index}] {name}")
    for name in sorted(devices):
        script.line(f"load {name}")
        script.line(f"save {name}")
    run_magic(kit, script.text(), folder, "devices")
    return {name: device_from_mag(Path(folder) / f"{name}.mag", kit, name) for name in devices}


class Script:
    """Magic Tcl for one cell, with coordinates in um."""

    def __init__(self, kit):
        self.kit = kit
        self.lines = []
        self.instances = 0

    def line(self, text):
        self.lines.append(text)

    def text(self):
        return "\n".join(self.lines) + "\n"

    def _um(self, value):
        return f"{self.kit.snap(value):.3f}"

    def box(self, rect):
        self.line("box values " + " ".join(self._um(v) for v in (rect.x1, rect.y1, rect.x2, rect.y2)))

    def start(self, cell):
        self.line(f"load {cell} -silent")
        self.line("units microns")
        self.line("snap internal")

    def paint(self, layer, rect):
        self.box(rect)
        self.line(f"paint {layer}")

    def place(self, cell, x, y):
        self.instances += 1
        instance = f"{cell}_{self.instances}"
        self.line(f"getcell {cell} child 0 0 parent {self._um(x)} {self._um(y)}")
        self.line(f"identify {instance}")
        return instance

    def pin(self, name, layer, rect):
        """Paint, label and make a port on the given metal, in the top cell."""
        self.paint(layer, rect)
        self.line(f"label {name} c {layer}")
        self.line("port make")

    def write_gds(self, path):
        self.line("select top cell")
        self.line(f"gds write {path}")

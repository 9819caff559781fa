from dataclasses import dataclass, field
from pathlib import Path

from ..kits import Kit, ParameterError, SizeError, load_kit

POLARITIES = {"n": ("nmos", "vss", "psub"), "p": ("pmos", "vdd", "nwell")}


@dataclass(frozen=True, eq=False)
class Cell:
    """One primitive at one size: its name, ports and sizes, with its netlist and its layout."""
    kit: Kit
    family: str
    name: str
    ports: tuple
    params: dict
    rings: tuple = ()
    children: tuple = field(default=())

    def netlist(self):
        from ..netlist import render_cell

        return render_cell(self)

    def write_netlist(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.netlist())
        return path

    def layout(self, gds, folder):
        from ..layout import GENERATORS
        from ..layout.magic import MagicError

        gds = Path(gds)
        gds.parent.mkdir(parents=True, exist_ok=True)
        gds.unlink(missing_ok=True)
        GENERATORS[self.family](self, gds, folder)
        if not gds.is_file():
            raise MagicError(f"{self.kit.name}: {self.name}: Magic wrote no {gds}")
        return gds

    def tree(self):
        """This cell and every cell under it, each once, subcells first."""
        found = {}
        for child in self.children:
            for cell in child.tree():
                found.setdefault(cell.name, cell)
        found.setdefault(self.name, self)
        return list(found.values())


def kit_of(kit):
    return kit if isinstance(kit, Kit) else load_kit(kit)


def number(value):
    """A size as it appears in a cell name: 1.5 is 1p5, 6.0 is 6."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def choice(value, name, options, what):
    if value not in options:
        raise ParameterError(f"{what}: unknown {name} '{value}', not one of {', '.join(options)}")
    return value


def length(kit, value, name, minimum, device, what, grid=None, maximum=None):
    """A width or length in um, at least the kit's minimum and on its grid (or the device's finer one)."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{what}: {name} {value!r} is not a size in um") from None
    if value < minimum - 1e-9:
        raise SizeError(f"{what}: {name} {value:g} um is under the minimum {minimum:g} um of {device}")
    if maximum is not None and value > maximum + 1e-9:
        raise SizeError(f"{what}: {name} {value:g} um is over the maximum {maximum:g} um of {device}")
    step = grid or kit.grid
    if abs(round(value / step) * step - value) > 1e-9:
        raise SizeError(f"{what}: {name} {value:g} um is off the {step:g} um grid of {kit.name}")
    return kit.snap(value)


def width(kit, value, role, what, name="w"):
    device = kit.device(role)
    return length(kit, value, name, device.wmin, device.name, what, device.grid, device.wmax)


def gate(kit, value, role, what, name="l"):
    device = kit.device(role)
    return length(kit, value, name, device.lmin, device.name, what, device.grid, device.lmax)


def count(value, name, low, high, what):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ParameterError(f"{what}: {name} {value!r} is not a whole number from {low} to {high}")
    return value

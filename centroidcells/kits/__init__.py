import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130", "sg13g2")
HERE = Path(__file__).parent


class KitError(Exception):
    pass


class ParameterError(ValueError):
    pass


class SizeError(ParameterError):
    pass


@dataclass(frozen=True)
class Device:
    role: str
    name: str
    gencell: str
    wmin: float
    lmin: float
    options: dict
    grid: float = 0.005
    wmax: float = None
    lmax: float = None

    def check(self, w, l, what):
        for name, value, minimum in (("W", w, self.wmin), ("L", l, self.lmin)):
            if value < minimum - 1e-9:
                raise SizeError(f"{what}: {name} {value:g} um is under the minimum {minimum:g} um of {self.name}")
            maximum = self.wmax if name == "W" else self.lmax
            if maximum is not None and value > maximum + 1e-9:
                raise SizeError(f"{what}: {name} {value:g} um is over the maximum {maximum:g} um of {self.name}")
            if abs(round(value / self.grid) * self.grid - value) > 1e-9:
                raise SizeError(f"{what}: {name} {value:g} um is off the {self.grid:g} um grid")


class Kit:
    def __init__(self, name, data, pdk_root):
        self.name = name
        self.data = data
        self.pdk_root = pdk_root

    def _path(self, key):
        text = self.data[key].replace("$PDK_ROOT", self.pdk_root)
        path = Path(text)
        if not path.is_file():
            raise KitError(f"{self.name}: {key} file {path} not found (PDK_ROOT={self.pdk_root})")
        return path

    @property
    def magic_rc(self):
        return self._path("magic_rc")

    @property
    def models(self):
        return self._path("models")

    @property
    def spiceinit(self):
        return self._path("spiceinit") if "spiceinit" in self.data else None

    @property
    def signoff_kit(self):
        return self.data["signoff_kit"]

    @property
    def layers(self):
        return self.data["layers"]

    @property
    def rules(self):
        return self.data["rules"]

    @property
    def grid(self):
        return self.data["grid_um"]

    def ring(self, kind):
        return self.data["rings"][kind]

    def device(self, role):
        entry = self.data["devices"][role]
        return Device(role, entry["name"], entry["gencell"], entry["wmin"], entry["lmin"],
                      dict(entry.get("options", {})), entry.get("grid", self.grid), entry.get("wmax"),
                      entry.get("lmax"))

    def cell(self, name):
        try:
            return dict(self.data["cells"][name])
        except KeyError:
            raise KitError(f"{self.name}: no sizes for cell {name}") from None

    def size(self, w, l):
        unit = self.data["length_unit"]
        return f"w={w:g}{unit} l={l:g}{unit}"

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


def merge_copy_range(name, data):
    """The copy range of x comes from the generated DC sweep of T1, never from the hand-written file."""
    path = HERE / f"{name}_copy_range.toml"
    if not path.is_file():
        raise KitError(f"{name}: {path.name} not found; run python -m centroidcells.copyrange --kit {name}")
    cell = data.setdefault("cells", {}).setdefault("sample_switch", {})
    if "copy_range" in cell:
        raise KitError(f"{name}: copy_range is set by hand in {name}.toml and generated in {path.name}")
    with open(path, "rb") as handle:
        cell["copy_range"] = list(tomllib.load(handle)["cells"]["sample_switch"]["copy_range"])


def load_kit(name, pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': the kits are {', '.join(KITS)}")
    with open(HERE / f"{name}.toml", "rb") as handle:
        data = tomllib.load(handle)
    merge_copy_range(name, data)
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    return Kit(name, data, root)

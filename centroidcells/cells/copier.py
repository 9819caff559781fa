from .grgc import Capacitor

CELL = "copier"
PORTS = ("x", "cp", "cpb", "ibias", "vdd", "vss")


def storage(kit):
    """The storage capacitor Cs on g1, drawn as equal MIM units in parallel."""
    sizes = kit.cell(CELL)
    w, l = sizes["storage_unit"]
    return [Capacitor(f"XCS{index + 1}", "g1", "vss", w, l) for index in range(sizes["storage_units"])]

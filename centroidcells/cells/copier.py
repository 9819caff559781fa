from ..kits import ParameterError
from .base import Cell, count, kit_of, length, number
from .grgc import CELL as GRGC, Capacitor, grgc
from .switch import SAMPLE, switch

CELL = "copier"
FAMILY = "copier"
PORTS = ("x", "cp", "cpb", "ibias", "vdd", "vss")
MAX_UNITS = 8


def copier(kit, storage_unit=None, storage_units=None, core=None, sampler=None):
    """The switched-current copier: a grgc (core), an nmos sample switch and Cs as equal MIM units on g1."""
    kit = kit_of(kit)
    what = "copier"
    defaults = kit.cell(CELL)
    mim = kit.device("mim")
    unit = defaults["storage_unit"] if storage_unit is None else storage_unit
    if not (isinstance(unit, (list, tuple)) and len(unit) == 2):
        raise ParameterError(f"{what}: storage_unit {unit!r} is not a pair [w, l] in um")
    core = grgc(kit) if core is None else core
    sampler = switch(kit) if sampler is None else sampler
    if core.family != "grgc":
        raise ParameterError(f"{what}: core {core.name} is not a grgc")
    if sampler.family != "switch" or sampler.params["kind"] != "nmos":
        raise ParameterError(f"{what}: sampler {sampler.name} is not an nmos switch")
    params = {
        "storage_unit": [length(kit, unit[0], "storage_unit w", mim.wmin, mim.name, what, maximum=mim.wmax),
                         length(kit, unit[1], "storage_unit l", mim.lmin, mim.name, what, maximum=mim.lmax)],
        "storage_units": count(defaults["storage_units"] if storage_units is None else storage_units,
                               "storage_units", 1, MAX_UNITS, what),
    }
    parts = [CELL]
    if params["storage_unit"] != defaults["storage_unit"]:
        parts.append(f"storage_unit_{number(params['storage_unit'][0])}x{number(params['storage_unit'][1])}")
    if params["storage_units"] != defaults["storage_units"]:
        parts.append(f"storage_units_{params['storage_units']}")
    parts += [child.name for child, usual in ((core, GRGC), (sampler, SAMPLE)) if child.name != usual]
    return Cell(kit, FAMILY, "_".join(parts), PORTS, params, (("psub", "vss"),), (core, sampler))


def storage(cell):
    """The storage capacitor Cs on g1, drawn as equal MIM units in parallel."""
    w, l = cell.params["storage_unit"]
    return [Capacitor(f"XCS{index + 1}", "g1", "vss", w, l) for index in range(cell.params["storage_units"])]

from typing import NamedTuple

from ..kits import ParameterError
from .array import Array, Block, Instance, Unit, check
from .base import Cell, kit_of, length, number
from .pair import matched_pair

CELL = "grgc"
FAMILY = "grgc"
# sizes in um as [w, l] pairs, by the device kind that draws them
SIZES = {"t1": "nmos", "t2": "nmos", "bias_unit": "pmos", "gain_unit": "nmos", "vm_top": "nmos",
         "vm_bottom": "nmos", "vm_device": "nmos", "miller": "mim", "vm_filter": "mim"}
TEXTS = ("bias_pattern", "gain_pattern", "vm_generator")
GENERATORS = {"triode": ("vm_device",), "self_cascode": ("vm_top", "vm_bottom")}
PORTS = ("g1", "x", "ibias", "vdd", "vss")
# pair ports in the order of the matched_pair cell: inp inn outp outn tail
PAIR_NETS = ("n", "vm", "o1a", "o1", "tail")


class Capacitor(NamedTuple):
    name: str
    top: str
    bottom: str
    w: float
    l: float


def name_part(key, value):
    if isinstance(value, str):
        return f"{key}_{value}"
    return f"{key}_{number(value[0])}x{number(value[1])}"


def grgc(kit, **sizes):
    """The generalized regulated cascode at the kit's sizes, each of which a keyword may replace.

    Sizes are [w, l] in um (t1, t2, bias_unit, gain_unit, the V_M devices, and the miller and
    vm_filter capacitors), the two array patterns, and the V_M generator (triode or self_cascode).
    """
    kit = kit_of(kit)
    what = "grgc"
    defaults = kit.cell(CELL)
    unknown = sorted(set(sizes) - set(SIZES) - set(TEXTS))
    if unknown:
        raise ParameterError(f"{what}: unknown size {', '.join(unknown)}; the sizes are "
                             f"{', '.join(sorted(SIZES) + list(TEXTS))}")
    params = dict(defaults)
    params.update({key: value for key, value in sizes.items() if value is not None})
    generator = params["vm_generator"]
    if generator not in GENERATORS:
        raise ParameterError(f"{kit.name}: unknown V_M generator '{generator}'; the generators are "
                             f"{', '.join(GENERATORS)}")
    for key, role in SIZES.items():
        if key.startswith("vm_") and key != "vm_filter" and key not in GENERATORS[generator]:
            params.pop(key, None)
            continue
        if key not in params:
            raise ParameterError(f"{what}: the {generator} V_M generator needs {key} [w, l] in um")
        value = params[key]
        if not (isinstance(value, (list, tuple)) and len(value) == 2):
            raise ParameterError(f"{what}: {key} {value!r} is not a pair [w, l] in um")
        device = kit.device(role)
        params[key] = [length(kit, value[0], f"{key} w", device.wmin, device.name, what, device.grid, device.wmax),
                       length(kit, value[1], f"{key} l", device.lmin, device.name, what, device.grid, device.lmax)]
    changed = [key for key in list(SIZES) + list(TEXTS) if key in params and params[key] != defaults.get(key)]
    name = CELL if not changed else "_".join([CELL] + [name_part(key, params[key]) for key in changed])
    pair = matched_pair(kit)
    cell = Cell(kit, FAMILY, name, PORTS, params, (("psub", "vss"),), (pair,))
    bias, gain, _, _, _ = design(cell)
    for array in (bias, gain):
        check(kit, array, name)
    return cell


def design(cell):
    """Devices of the generalized regulated cascode: T1, T2, gain stage, V_M generator and bias."""
    kit = cell.kit
    sizes = cell.params
    bias = Array("pmos", "vdd", (
        Block("bias", "B", (sizes["bias_pattern"],), {
            "K": Unit("ibias", "ibias", "vdd"),
            "T": Unit("tail", "ibias", "vdd"),
            "L": Unit("vr", "ibias", "vdd"),
            "M": Unit("vmgen", "ibias", "vdd"),
        }, *sizes["bias_unit"]),
    ), tap="nwell")
    gain = Array("nmos", "vss", (
        Block("gain", "G", (sizes["gain_pattern"],), {
            "A": Unit("o1a", "o1a", "vss"),
            "B": Unit("o1", "o1a", "vss"),
            "C": Unit("vr", "o1", "vss"),
        }, *sizes["gain_unit"]),
    ), tap="psub")
    singles = [
        Instance("XT1", "n", "g1", "vss", "vss", *sizes["t1"]),
        Instance("XT2", "x", "vr", "n", "vss", *sizes["t2"]),
    ]
    generator = sizes["vm_generator"]
    if generator == "triode":
        # the bias source feeds V_M straight into an nmos in triode with its gate at vdd
        singles.append(Instance("XVM", "vm", "vdd", "vss", "vss", *sizes["vm_device"]))
        nets = {"vmgen": "vm"}
    elif generator == "self_cascode":
        # a diode over a triode device of the same gate: the middle node tracks the overdrive of T1
        singles.append(Instance("XVT", "vmgen", "vmgen", "vm", "vss", *sizes["vm_top"]))
        singles.append(Instance("XVB", "vm", "vmgen", "vss", "vss", *sizes["vm_bottom"]))
        nets = {}
    else:
        raise ValueError(f"{kit.name}: unknown V_M generator '{generator}'")
    capacitors = [
        Capacitor("XCC", "vr", "o1", *sizes["miller"]),
        Capacitor("XCM", "vm", "vss", *sizes["vm_filter"]),
    ]
    return bias, gain, singles, capacitors, nets


def rename(instances, nets):
    return [instance._replace(drain=nets.get(instance.drain, instance.drain),
                              gate=nets.get(instance.gate, instance.gate),
                              source=nets.get(instance.source, instance.source)) for instance in instances]

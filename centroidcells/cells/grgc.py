from typing import NamedTuple

from .array import Array, Block, Instance, Unit

CELL = "grgc"
PORTS = ("g1", "x", "ibias", "vdd", "vss")
# pair ports in the order of the matched_pair cell: inp inn outp outn tail
PAIR_NETS = ("n", "vm", "o1a", "o1", "tail")


class Capacitor(NamedTuple):
    name: str
    top: str
    bottom: str
    w: float
    l: float


def design(kit):
    """Devices of the generalized regulated cascode: T1, T2, gain stage, V_M generator and bias."""
    sizes = kit.cell(CELL)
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

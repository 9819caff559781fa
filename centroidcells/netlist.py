from pathlib import Path

import jinja2

from .cells import array, copier, grgc, mirror, pair
from .layout import sample_switch

TEMPLATES = Path(__file__).parent / "templates"


def environment(folder=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def context(kit, cell):
    if cell == "sample_switch":
        main, dummy = sample_switch.sizes(kit)
        return {"kit": kit, "nmos": kit.device("nmos"), "main": main, "dummy": dummy}
    if cell in mirror.CELLS:
        return array_context(kit, cell, mirror)
    if cell == pair.CELL:
        return array_context(kit, cell, pair)
    if cell == grgc.CELL:
        bias, gain, singles, capacitors, nets = grgc.design(kit)
        return {"kit": kit, "ports": grgc.PORTS, "nmos": kit.device("nmos"), "pmos": kit.device("pmos"),
                "mim": kit.device("mim"), "pair_nets": grgc.PAIR_NETS,
                "singles": grgc.rename(singles, nets),
                "bias": grgc.rename(array.instances(bias), nets),
                "gain": grgc.rename(array.instances(gain), nets), "capacitors": capacitors}
    if cell == copier.CELL:
        return {"kit": kit, "ports": copier.PORTS, "mim": kit.device("mim"), "storage": copier.storage(kit)}
    raise KeyError(f"no netlist template context for {cell}")


def array_context(kit, cell, module):
    design = module.design(kit, cell)
    return {"kit": kit, "cell": cell, "ports": module.ports(cell), "device": kit.device(design.role),
            "devices": array.instances(design)}


def render(kit, cell):
    return environment().get_template(f"{cell}.spice.j2").render(**context(kit, cell))


def write(kit, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(kit, cell))
    return path

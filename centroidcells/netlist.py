from pathlib import Path

import jinja2

from .cells import array, mirror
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
        design = mirror.design(kit, cell)
        return {"kit": kit, "cell": cell, "ports": mirror.ports(cell), "device": kit.device(design.role),
                "devices": array.instances(design)}
    raise KeyError(f"no netlist template context for {cell}")


def render(kit, cell):
    return environment().get_template(f"{cell}.spice.j2").render(**context(kit, cell))


def write(kit, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(kit, cell))
    return path

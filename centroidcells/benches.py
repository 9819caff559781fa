from pathlib import Path

from .layout import sample_switch
from .netlist import environment

# bench templates sit beside the package, so a patched copy of the project renders its own
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def context(kit, bench):
    if bench == "switch":
        cell = kit.cell(sample_switch.CELL)
        low, high = cell["copy_range"]
        points = [low + (high - low) * step / 4 for step in range(5)]
        return {
            "kit": kit,
            "copy_low": f"{low:g}",
            "copy_high": f"{high:g}",
            "copy_points": [f"{point:.4g}" for point in points],
            "hold_cap": "2p",
            "edge_start": "100n",
            "edge_end": "102n",
            "before": "95n",
            "stop": "200n",
        }
    raise KeyError(f"no bench context for {bench}")


def render(kit, bench):
    return environment(BENCHES).get_template(f"{bench}.sp.j2").render(**context(kit, bench))


def write(kit, bench, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(kit, bench))
    return path

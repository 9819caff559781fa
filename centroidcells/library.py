import tomllib
from pathlib import Path

from .cells.base import kit_of
from .cells.channel import channel
from .cells.copier import copier
from .cells.grgc import grgc
from .cells.mirror import FAMILIES, STYLES, mirror
from .cells.pair import matched_pair
from .cells.ring import guard_ring
from .cells.switch import switch
from .kits import ParameterError

FUNCTIONS = {
    "switch": switch,
    "mirror": mirror,
    "matched_pair": matched_pair,
    "guard_ring": guard_ring,
    "grgc": grgc,
    "copier": copier,
    "channel": channel,
}


def defaults(kit):
    """The kit's default cells under their own names, in the order the configurations list them."""
    kit = kit_of(kit)
    cells = [switch(kit)]
    cells += [mirror(kit, family, style, polarity)
              for family in FAMILIES for style in STYLES for polarity in ("n", "p")]
    cells += [matched_pair(kit), grgc(kit), copier(kit), switch(kit, "tgate")]
    return cells


def blocks(kit):
    """The blocks built from the primitives: the readout channel."""
    return [channel(kit_of(kit))]


def drawn(cell):
    """Whether the cell's family has a layout generator yet."""
    from .layout import GENERATORS

    return cell.family in GENERATORS


def default(kit, name):
    for cell in defaults(kit):
        if cell.name == name:
            return cell
    known = ", ".join(cell.name for cell in defaults(kit))
    raise KeyError(f"{name} is not a default cell of {kit_of(kit).name}; the defaults are {known}")


def from_entry(kit, entry, where="cell"):
    """A cell from a table of its primitive and parameters; a copier's core and sampler are tables too."""
    if not isinstance(entry, dict) or "primitive" not in entry:
        raise ParameterError(f"{where}: every cell needs a primitive, one of {', '.join(FUNCTIONS)}")
    params = dict(entry)
    primitive = params.pop("primitive")
    if primitive not in FUNCTIONS:
        raise ParameterError(f"{where}: unknown primitive '{primitive}'; the primitives are {', '.join(FUNCTIONS)}")
    if primitive == "copier":
        if "core" in params:
            params["core"] = grgc(kit, **params["core"])
        if "sampler" in params:
            params["sampler"] = switch(kit, "nmos", **params["sampler"])
    try:
        return FUNCTIONS[primitive](kit, **params)
    except TypeError as error:
        raise ParameterError(f"{where}: {primitive}: {error}") from None


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no {what} at {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None


def read_list(kit, path):
    """Every cell of a TOML file of [[cell]] tables."""
    data = read_toml(path, "cell list")
    extra = sorted(set(data) - {"cell"})
    if extra:
        raise ParameterError(f"{path}: unknown key {', '.join(extra)}; the file holds [[cell]] tables")
    entries = data.get("cell", [])
    if not entries:
        raise ParameterError(f"{path}: no [[cell]] table")
    return [from_entry(kit, entry, f"{path} cell {index + 1}") for index, entry in enumerate(entries)]


def configured(path):
    """The cell names of a signoff configuration's [library] list, in its order."""
    cells = read_toml(path, "configuration").get("library", {}).get("cells")
    if not cells:
        raise ParameterError(f"{path}: no [library] cells")
    return list(cells)


def parse_value(text):
    """A --param value as TOML (number, string, list), or a bare word as a string."""
    try:
        return tomllib.loads(f"value = {text}")["value"]
    except tomllib.TOMLDecodeError:
        return text


def from_arguments(kit, primitive, pairs):
    params = {"primitive": primitive}
    for pair in pairs:
        key, equals, value = pair.partition("=")
        if not equals or not key:
            raise ParameterError(f"--param {pair!r} is not key=value")
        params[key] = parse_value(value)
    return from_entry(kit, params, f"--cell {primitive}")


def everything(cells):
    """The cells and all their subcells, each name once; one name with two sizes fails."""
    found = {}
    for top in cells:
        for cell in top.tree():
            seen = found.get(cell.name)
            if seen is not None and seen.params != cell.params:
                raise ParameterError(f"two cells are named {cell.name} with different sizes")
            found.setdefault(cell.name, cell)
    return list(found.values())

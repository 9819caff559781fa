import argparse
import sys
from pathlib import Path

import jinja2

from . import library
from .kits import KITS, KitError, load_kit
from .layout.magic import MagicError, load_from_gds, read_mag, run_magic

TEMPLATES = Path(__file__).parent / "templates"

# drawing and legend sizes in px
SPAN = 640
MARGIN = 16
TITLE = 30
ROW = 20
LEGEND = 120


class PictureError(RuntimeError):
    pass


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        autoescape=True,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def drawn_layers(kit):
    """The kit's picture layers, bottom first, each with its colour, opacity and Magic types."""
    table = kit.data.get("picture", {})
    entries = table.get("layers")
    if not entries:
        raise KitError(f"{kit.name}: the kit data has no [picture] layers")
    layers = []
    for entry in entries:
        missing = {"name", "colour", "types"} - set(entry)
        if missing:
            raise KitError(f"{kit.name}: picture layer {entry.get('name', '?')} has no {', '.join(sorted(missing))}")
        layers.append({"name": entry["name"], "colour": entry["colour"], "types": list(entry["types"]),
                       "opacity": entry.get("opacity", table.get("opacity", 0.5))})
    return layers


def flatten(kit, gds, folder):
    """Read the GDS in batch Magic, flatten its top cell into a new cell and save that as .mag."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds} not found; build the cell first (make build-{kit.name})")
    cell = gds.stem
    flat = f"{cell}_flat"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mag = folder / f"{flat}.mag"
    mag.unlink(missing_ok=True)
    body = load_from_gds(gds, cell) + f"flatten -nolabels {flat}\nload {flat} -silent\nsave {flat}\n"
    run_magic(kit, body, folder, "flatten")
    if not mag.is_file():
        raise PictureError(f"magic did not save {mag}")
    return mag


def union(rects):
    """Disjoint rectangles covering the union of integer rectangles (x1, y1, x2, y2).

    Each band between two distinct y edges is cut into its covered x spans, and a span that
    carries on unchanged into the next band is extended rather than started again.
    """
    edges = sorted({y for rect in rects for y in (rect[1], rect[3])})
    starting = {}
    for rect in rects:
        if rect[2] > rect[0] and rect[3] > rect[1]:
            starting.setdefault(rect[1], []).append(rect)
    active, running, merged = [], {}, []
    for low in edges[:-1]:
        active = [rect for rect in active if rect[3] > low] + starting.get(low, [])
        spans = []
        for x1, _, x2, _ in sorted(active):
            if spans and x1 <= spans[-1][1]:
                spans[-1][1] = max(spans[-1][1], x2)
            else:
                spans.append([x1, x2])
        current = {(x1, x2) for x1, x2 in spans}
        for span in [span for span in running if span not in current]:
            merged.append((span[0], running.pop(span), span[1], low))
        for span in current:
            running.setdefault(span, low)
    for span, low in running.items():
        merged.append((span[0], low, span[1], edges[-1]))
    return merged


def shapes(kit, paint):
    """Merged rectangles in nm of every kit picture layer that has paint, bottom first."""
    drawn = []
    for layer in drawn_layers(kit):
        rects = union([tuple(round(value * 1000) for value in (rect.x1, rect.y1, rect.x2, rect.y2))
                       for kind in layer["types"] for rect in paint.get(kind, [])])
        if rects:
            drawn.append({**layer, "rects": rects})
    if not drawn:
        raise PictureError(f"no paint on the picture layers of {kit.name} "
                           f"(found {', '.join(sorted(paint))})")
    return drawn


def um(value):
    """Integer nm as um with at most three decimals and no leading zero."""
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 1000)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    if text.startswith("0."):
        text = text[1:]
    return sign + text


def outline(rects, left, top):
    """One SVG path of rectangles, y down from top; each subpath moves from the start of the last."""
    steps = []
    x0, y0 = 0, 0
    for y, x, width, height in sorted((top - y2, x1 - left, x2 - x1, y2 - y1) for x1, y1, x2, y2 in rects):
        steps.append(f"m{um(x - x0)} {um(y - y0)}h{um(width)}v{um(height)}h{um(-width)}z")
        x0, y0 = x, y
    return "".join(steps)


def render(kit, cell, paint, source):
    """The SVG text of a cell from its flattened paint, as read_mag returns it."""
    drawn = shapes(kit, paint)
    every = [rect for layer in drawn for rect in layer["rects"]]
    left, bottom = min(rect[0] for rect in every), min(rect[1] for rect in every)
    right, top = max(rect[2] for rect in every), max(rect[3] for rect in every)
    width, height = right - left, top - bottom
    scale = float(f"{SPAN * 1000 / max(width, height):.4g}")
    picture_width, picture_height = round(width * scale / 1000), round(height * scale / 1000)
    legend_height = ROW * len(drawn)
    for layer in drawn:
        layer["path"] = outline(layer["rects"], left, top)
    return environment().get_template("picture.svg.j2").render(
        cell=cell, kit=kit.name, source=str(source), layers=drawn,
        size=f"{um(width)} \u00d7 {um(height)} \u00b5m", scale=f"{scale:g}",
        margin=MARGIN, title=TITLE, row=ROW,
        legend_x=MARGIN * 2 + picture_width,
        canvas_width=MARGIN * 3 + picture_width + LEGEND,
        canvas_height=TITLE + MARGIN * 2 + max(picture_height, legend_height),
    )


def picture(kit, gds, folder):
    mag = flatten(kit, gds, folder)
    return render(kit, Path(gds).stem, read_mag(mag, kit.data["mag_unit_um"]), gds)


def write(kit, cell, root, out):
    gds = Path(root) / kit.name / "gds" / f"{cell}.gds"
    text = picture(kit, gds, Path(root) / kit.name / "pictures" / cell)
    path = Path(out) / kit.name / f"{cell}.svg"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m centroidcells.pictures",
                                     description="SVG pictures of built layouts, from Magic's flattened cells")
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    parser.add_argument("--cell", action="append", default=[],
                        help="a built cell to draw; default: the kit's default cells")
    parser.add_argument("--root", default="build", help="build folder that holds KIT/gds/CELL.gds")
    parser.add_argument("--out", default="doc/pictures")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        drawn_layers(kit)
        cells = args.cell or [cell.name for cell in library.defaults(kit) + library.blocks(kit)]
    except (KitError, ValueError) as error:
        print(f"centroidcells.pictures: {error}", file=sys.stderr)
        return 1

    # every cell is tried, so one missing layout does not hold back the pictures of the others
    failed = []
    for cell in cells:
        try:
            path = write(kit, cell, args.root, args.out)
        except (KitError, MagicError, PictureError) as error:
            print(f"centroidcells.pictures: {kit.name} {cell}: {error}", file=sys.stderr)
            failed.append(cell)
            continue
        print(f"{kit.name} {cell}: {path} ({path.stat().st_size} bytes)")
    if failed:
        print(f"centroidcells.pictures: {kit.name}: no picture of {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

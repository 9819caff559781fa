from .geometry import Rect, annulus


def draw_ring(script, kit, kind, inner, net):
    """Draw a closed tap ring around the inner rectangle and label it as a port.

    Every layer of the kit's ring is an annulus on one centre line, so the
    contact and metal layers sit inside the tap diffusion.  A ring's well is
    filled over the ring and all inside it.  Returns the ring's outer edge.
    """
    ring = kit.ring(kind)
    layers = ring["layers"]
    width = max(layer_width for _, layer_width in layers)
    inner = inner.grown(ring["clearance"])
    inner = Rect(*(kit.snap(v) for v in (inner.x1, inner.y1, inner.x2, inner.y2)))
    for layer, layer_width in layers:
        inset = kit.snap((width - layer_width) / 2)
        for piece in annulus(inner.grown(inset), layer_width):
            script.paint(layer, piece)
    metal = kit.layers["metal1"]
    metal_width = dict(layers)[metal]
    inset = kit.snap((width - metal_width) / 2)
    edge = inner.grown(inset)
    label = Rect(edge.cx - metal_width / 2, edge.y1 - metal_width, edge.cx + metal_width / 2, edge.y1)
    script.box(label)
    script.line(f"label {net} c {metal}")
    script.line("port make")
    outer = inner.grown(width)
    if "well" in ring:
        well, enclosure = ring["well"]
        script.paint(well, outer.grown(enclosure))
    return outer

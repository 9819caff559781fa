import shutil

import pytest

from centroidcells.kits import KITS, load_kit


@pytest.fixture(params=KITS)
def kit(request):
    return load_kit(request.param)


@pytest.fixture
def needs_magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")


def top_labels(gds, kit, cell):
    """First-metal labels of the built top cell, each with whether top-cell first metal lies under it."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    assert [top.name for top in layout.top_cells()] == [cell]
    top = layout.cell(cell)
    text_layer = layout.find_layer(*kit.data["gds"]["metal1_label"])
    metal_layer = layout.find_layer(*kit.data["gds"]["metal1"])
    assert text_layer is not None and metal_layer is not None
    metal = db.Region(top.shapes(metal_layer))
    labels = {}
    for shape in top.shapes(text_layer).each():
        if shape.is_text():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            labels.setdefault(shape.text_string, []).append(not (metal & probe).is_empty())
    return labels, layout, top

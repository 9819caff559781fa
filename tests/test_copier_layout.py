from collections import Counter

import klayout.db as db
import pytest

from centroidcells.cells import copier
from centroidcells.layout import GENERATORS
from centroidcells.layout.copier import UNIT


def read_top(gds, kit):
    """First-metal labels of the top cell, each with whether top-cell first metal lies under it, and its children."""
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [copier.CELL]
    top = layout.cell(copier.CELL)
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
    children = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    return labels, children


def test_ports_and_g1_are_labelled_on_metal_over_the_subcells(kit, tmp_path, needs_magic):
    gds = tmp_path / f"{copier.CELL}.gds"
    GENERATORS[copier.CELL](kit, gds, tmp_path / "run")
    labels, children = read_top(gds, kit)
    assert set(copier.PORTS) | {"g1"} <= set(labels), sorted(labels)
    assert all(all(on_metal) for on_metal in labels.values()), labels
    assert children["grgc"] == 1 and children["sample_switch"] == 1, children
    assert children[UNIT] == kit.cell(copier.CELL)["storage_units"], children


def test_no_storage_unit_is_refused_before_magic(kit, tmp_path):
    kit.data["cells"][copier.CELL]["storage_units"] = 0
    with pytest.raises(ValueError, match=f"{kit.name}: copier needs at least one storage capacitor unit"):
        GENERATORS[copier.CELL](kit, tmp_path / "bad.gds", tmp_path / "run")
    assert not (tmp_path / "run").exists()

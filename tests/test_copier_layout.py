from collections import Counter

import pytest

from centroidcells.cells import copier
from centroidcells.layout import GENERATORS
from centroidcells.layout.copier import UNIT

from conftest import top_labels


def test_ports_and_g1_are_labelled_on_metal_over_the_subcells(kit, tmp_path, needs_magic):
    gds = tmp_path / f"{copier.CELL}.gds"
    GENERATORS[copier.CELL](kit, gds, tmp_path / "run")
    labels, layout, top = top_labels(gds, kit, copier.CELL)
    children = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert set(copier.PORTS) | {"g1"} <= set(labels), sorted(labels)
    assert all(all(on_metal) for on_metal in labels.values()), labels
    assert children["grgc"] == 1 and children["sample_switch"] == 1, children
    assert children[UNIT] == kit.cell(copier.CELL)["storage_units"], children


def test_no_storage_unit_is_refused_before_magic(kit, tmp_path):
    kit.data["cells"][copier.CELL]["storage_units"] = 0
    with pytest.raises(ValueError, match=f"{kit.name}: copier needs at least one storage capacitor unit"):
        GENERATORS[copier.CELL](kit, tmp_path / "bad.gds", tmp_path / "run")
    assert not (tmp_path / "run").exists()

from collections import Counter

import pytest

from centroidcells import copier
from centroidcells.cells.copier import PORTS
from centroidcells.kits import ParameterError
from centroidcells.layout.copier import across, plate_extent, unit_name

from conftest import top_labels


def test_ports_and_g1_are_labelled_on_metal_over_the_subcells(kit, tmp_path, needs_magic):
    cell = copier(kit)
    gds = tmp_path / f"{cell.name}.gds"
    cell.layout(gds, tmp_path / "run")
    labels, layout, top = top_labels(gds, kit, cell.name)
    children = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert set(PORTS) | {"g1"} <= set(labels), sorted(labels)
    assert all(all(on_metal) for on_metal in labels.values()), labels
    assert children["grgc"] == 1 and children["sample_switch"] == 1, children
    assert children[unit_name(cell)] == kit.cell("copier")["storage_units"], children

    # the storage units lie over the grgc, west of its own capacitors
    boxes = {}
    for instance in top.each_inst():
        boxes.setdefault(layout.cell(instance.cell_index).name, []).append(instance.dbbox())
    core = boxes["grgc"][0]
    plates = plate_extent(kit, tmp_path / "run" / "grgc" / "grgc.gds", "grgc")
    for unit in boxes[unit_name(cell)]:
        assert core.bottom < unit.bottom and unit.top < core.top, (unit, core)
        assert unit.right < plates.x1, (unit, plates)


def test_storage_units_across_the_room_over_the_grgc(kit):
    assert across(kit, "copier", -9.0, 43.0, 24.0, 2.0) == 2
    assert across(kit, "copier", -9.0, 43.0 - kit.grid, 24.0, 2.0) == 1
    assert across(kit, "copier", -9.0, 17.0, 24.0, 2.0) == 1
    with pytest.raises(ValueError, match="finds no room for a storage unit west of the grgc's capacitors"):
        across(kit, "copier", -9.0, 17.0 - kit.grid, 24.0, 2.0)


def test_storage_unit_over_the_largest_plate_is_refused(kit):
    mim = kit.device("mim")
    with pytest.raises(ParameterError, match=f"storage_unit l 30.005 um is over the maximum 30 um of {mim.name}"):
        copier(kit, storage_unit=[30.0, 30.005])
    assert copier(kit, storage_unit=[30.0, 30.0]).params["storage_unit"] == [30.0, 30.0]


def test_storage_units_out_of_range_are_refused(kit):
    with pytest.raises(ParameterError, match="copier: storage_units 0 is not a whole number from 1 to 8"):
        copier(kit, storage_units=0)
    with pytest.raises(ParameterError, match="storage_units 9 "):
        copier(kit, storage_units=9)


def test_storage_unit_under_the_mim_minimum_is_refused(kit):
    mim = kit.device("mim")
    with pytest.raises(ParameterError, match=f"storage_unit w .* under the minimum {mim.wmin:g} um of {mim.name}"):
        copier(kit, storage_unit=[mim.wmin - kit.grid, 10.0])


def test_named_from_what_differs(kit):
    from centroidcells import grgc

    assert copier(kit).name == "copier"
    assert copier(kit, storage_units=3).name == "copier_storage_units_3"
    cell = copier(kit, core=grgc(kit, t2=[10.0, 0.5]))
    assert cell.name == "copier_grgc_t2_10x0p5"
    assert [child.name for child in cell.children] == ["grgc_t2_10x0p5", "sample_switch"]
    assert "Xgrgc g1 x ibias vdd vss grgc_t2_10x0p5\n" in cell.netlist()

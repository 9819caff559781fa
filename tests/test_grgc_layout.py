import pytest

from centroidcells.cells import grgc
from centroidcells.layout import GENERATORS
from centroidcells.layout.grgc import Wiring

from conftest import top_labels

# nets that the benches probe on the extracted netlist, so they keep their names
PROBED = {"n", "vr", "vm", "o1", "o1a", "tail"}


def test_ports_and_probed_nets_are_labelled_on_metal(kit, tmp_path, needs_magic):
    gds = tmp_path / f"{grgc.CELL}.gds"
    GENERATORS[grgc.CELL](kit, gds, tmp_path / "run")
    labels, layout, top = top_labels(gds, kit, grgc.CELL)
    assert set(grgc.PORTS) <= set(labels), sorted(labels)
    assert PROBED <= set(labels), sorted(labels)
    assert all(all(on_metal) for on_metal in labels.values()), labels
    children = {layout.cell(index).name for index in top.each_child_cell()}
    assert "matched_pair" in children


def test_unknown_vm_generator_is_refused(kit, tmp_path):
    kit.data["cells"][grgc.CELL]["vm_generator"] = "bandgap"
    with pytest.raises(ValueError, match=f"{kit.name}: unknown V_M generator 'bandgap'"):
        GENERATORS[grgc.CELL](kit, tmp_path / "bad.gds", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_wires_of_two_nets_too_close_fail(kit):
    wiring = Wiring(kit, "grgc")
    space = kit.rules["metal2_space"]
    first = wiring.track("n", 0.0, 0.0, 5.0)
    wiring.track("vr", 2 * wiring.half + space, 1.0, 4.0)
    wiring.check()
    first.at = kit.snap(first.at + kit.grid)
    with pytest.raises(ValueError, match="closer than the second metal spacing"):
        wiring.check()

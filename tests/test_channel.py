import re

import pytest

from centroidcells import benches
from centroidcells.cells.channel import PORTS, channel
from centroidcells.kits import ParameterError
from centroidcells.sim import figures, model_lines, run_deck

VDD = {"sky130": 1.62, "sg13g2": 1.08}
# the op vector of one device of a kit's pmos, inside its subcircuit
DEVICE = {"sky130": "@m.{path}.msky130_fd_pr__pfet_01v8[{value}]", "sg13g2": "@n.{path}.nsg13_lv_pmos[{value}]"}
# the drain current's op parameter: BSIM4 on SKY130, PSP on SG13G2
DRAIN = {"sky130": "id", "sg13g2": "ids"}


def netlists(cell):
    return "".join(part.netlist() for part in cell.tree())


def schematic_deck(kit, bench, corner="tt"):
    body = benches.render(kit, bench).split("\n", 1)[1]
    head = [f"* {bench} on the schematic channel", f".param vdd={VDD[kit.name]}", *model_lines(kit, corner),
            *kit.data.get("capacitor_lines", [])]
    return "\n".join(head) + "\n" + netlists(channel(kit)) + body


def copy_state(kit, probes, current=10e-6):
    """An operating point of the channel in reset and copy at the given stored current, with probes echoed."""
    vdd = VDD[kit.name]
    lines = ["* channel in reset and copy", *model_lines(kit), *kit.data.get("capacitor_lines", []),
             netlists(channel(kit)), f"vdd vdd 0 {vdd}", f"iset iset 0 dc {current}", "ibias ibias 0 dc 1u",
             f"vrst rst 0 {vdd}", "vrstb rstb 0 0", f"vcp cp 0 {vdd}", "vcpb cpb 0 0", "vrd rd 0 0",
             f"vrdb rdb 0 {vdd}", f"vout out 0 {vdd / 2}", "cpd pd 0 5p",
             "X1 vdd 0 pd out iset ibias rst rstb cp cpb rd rdb channel", ".control", "op"]
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pmos(kit, path, value):
    return DEVICE[kit.name].format(path=path, value=value)


# the cell

def test_ports_are_the_plan_s(kit):
    cell = channel(kit)
    assert cell.ports == PORTS
    text = cell.netlist()
    assert f".subckt channel {' '.join(PORTS)}\n" in text
    assert " m=" not in netlists(cell)


def test_no_ideal_element_in_the_cell(kit):
    # every line of every subcircuit is a device of the kit, a subcircuit, a comment or a bracket
    for line in netlists(channel(kit)).splitlines():
        if not line or line.startswith(("*", ".subckt", ".ends")):
            continue
        assert line[0] == "X", line


def test_parts_are_the_primitives(kit):
    names = [part.name for part in channel(kit).tree()]
    assert "copier" in names and "transmission_gate" in names
    assert any(name.startswith("matched_pair_p_") and name.endswith("_rail") for name in names)


def test_unknown_size_is_refused(kit):
    with pytest.raises(ParameterError, match="channel: unknown size mgc"):
        channel(kit, mgc=[1.0, 1.0])
    with pytest.raises(ParameterError, match="channel: cascode w .* under the minimum"):
        channel(kit, cascode=[0.01, 0.5])


# hand comparisons with a second simulation

def test_gain_against_gm_of_mg_from_op(kit, tmp_path):
    found = figures(run_deck(kit, schematic_deck(kit, "gain"), tmp_path / "gain"), ["gain_us", "drop_mv"])
    probes = {f"gm{unit}": pmos(kit, f"x1.xpair.xmb{unit}", "gm") for unit in range(1, 5)}
    units = figures(run_deck(kit, copy_state(kit, probes), tmp_path / "op"), list(probes))
    gm = sum(units.values()) * 1e6
    # the bench reads a secant over a 50 mV integration, which the square law puts a few percent above gm
    assert found["gain_us"] > 0
    assert found["gain_us"] == pytest.approx(gm, rel=0.2)


def test_low_gain_against_a_dc_sweep_of_the_pair(kit, tmp_path):
    from centroidcells import copyrange, pdleak

    found = figures(run_deck(kit, schematic_deck(kit, "gain_low"), tmp_path / "gain"), ["gain_us", "drop_mv"])
    point = pdleak.hold_point(kit.name, copyrange.corners(kit.name, ["tt"])[0], 1e-6, tmp_path / "pd")
    pair = channel(kit).children[0]
    drop = found["drop_mv"] * 1e-3
    # Mrep on 1 uA, the gate of Mg moved down by the bench's own drop, its drain held where the channel holds it
    lines = ["* Mg over the drop of pd at 1 uA stored", *model_lines(kit), pair.netlist(), f"vdd vdd 0 {VDD[kit.name]}",
             "iset set 0 dc 1u", "vgate gate set dc 0", f"vdrain drain 0 dc {point.mg}",
             f"Xpair set gate set drain vdd vdd {pair.name}", ".control", f"dc vgate {-drop} 0 {drop}",
             "let secant = (i(vdrain)[0] - i(vdrain)[1]) / " + f"{drop} * 1e6", 'echo "secant = $&secant"',
             "quit", ".endc", ".end"]
    swept = figures(run_deck(kit, "\n".join(lines) + "\n", tmp_path / "pair"), ["secant"])
    # the copier returns its stored current and the cascode and read gate pass the rest, so the two secants
    # agree closely; both lie well above gm at the reset level, because Mg leaves weak inversion on the way
    assert found["gain_us"] > 0
    assert found["gain_us"] == pytest.approx(abs(swept["secant"]), rel=0.05)


def test_supply_against_the_branch_currents(kit, tmp_path):
    found = figures(run_deck(kit, schematic_deck(kit, "supply"), tmp_path / "supply"), ["idd_ua", "out_ua"])
    parts = {part.family: part for part in channel(kit).tree()}
    # every pmos with its source on vdd, found by path: the pair, the grgc bias and the bias cell
    pair = channel(kit).children[0].netlist()
    paths = [f"x1.xpair.{name.lower()}" for name in re.findall(r"^(XM[AB]\d+) ", pair, re.M)]
    paths += [f"x1.xcopier.xgrgc.{name.lower()}"
              for name in re.findall(r"^(XB[KTLM]\d+) ", parts["grgc"].netlist(), re.M)]
    paths += ["x1.xmpb", "x1.xmcb"]
    probes = {f"branch{index}": f"abs({pmos(kit, path, DRAIN[kit.name])})" for index, path in enumerate(paths)}
    probes["total"] = "-i(vdd)"
    branches = figures(run_deck(kit, copy_state(kit, probes), tmp_path / "op"), list(probes))
    summed = sum(value for name, value in branches.items() if name != "total") * 1e6
    assert summed == pytest.approx(branches["total"] * 1e6, rel=0.02)
    # at full scale Mg carries the output's 10 uA on top of the copy state's
    assert found["out_ua"] == pytest.approx(10, abs=0.1)
    assert found["idd_ua"] == pytest.approx(summed + found["out_ua"], rel=0.03)


def test_memory_drift_against_the_pd_leakage_study(tmp_path):
    from centroidcells import copyrange, pdleak
    from centroidcells.cells.copier import copier
    from centroidcells.kits import load_kit

    kit = load_kit("sg13g2")
    point = pdleak.hold_point(kit.name, copyrange.corners(kit.name, ["tt"])[0], 10e-6, tmp_path / "pd")
    memory = figures(run_deck(kit, schematic_deck(kit, "memory"), tmp_path / "memory"),
                     ["drift_i10u_na", "pd_move_i10u_uv"])
    body = benches.render(kit, "copier_memory").split("\n", 1)[1]
    head = [f"* copier memory on the schematic", f".param vdd={VDD[kit.name]}", *model_lines(kit),
            *kit.data.get("capacitor_lines", [])]
    deck = "\n".join(head) + "\n" + "".join(part.netlist() for part in copier(kit).tree()) + body
    held = figures(run_deck(kit, deck, tmp_path / "copier"), ["drift_i10u_na"])
    # the read of the channel lasts 99 us from its early window, the study's 100 us
    moved = point.net * 99e-6 / (5e-12 + point.capacitance) * 1e6
    assert memory["pd_move_i10u_uv"] == pytest.approx(moved, rel=0.2)
    # the output drifts by the leakage into pd through gm of Mg, less the copier's own drift of held current
    predicted = point.error * 0.99 * 1e9 - held["drift_i10u_na"]
    assert memory["drift_i10u_na"] == pytest.approx(predicted, rel=0.25, abs=2)

import json
import math
import shutil
import subprocess

import numpy as np
import pytest

from centroidcells import model
from centroidcells.benches import channel_clocks
from centroidcells.kits import KITS, load_kit

CURRENTS = (1e-6, 2e-6, 5e-6, 10e-6)
LAW = {"ispec": 5e-6, "vth": 0.95, "slope": 0.04, "theta": 0.5, "ratio": 0.99}


def memory_log(error_na=7.5):
    lines = []
    for index, current in enumerate(CURRENTS):
        name = f"i{current * 1e6:g}u"
        lines += [f"pd_start{name}        =  {0.58 - 0.06 * index:.6e}",
                  f"error_{name}_na = {-0.8 * current * 1e6:g}",
                  f"injection_{name}_na = {-1.8 * current * 1e6:g}",
                  f"drift_{name}_na = {1.0 * current * 1e6:g}",
                  f"pd_move_{name}_uv = {25 + 2 * index:g}"]
    return "\n".join(lines + [f"error_na = {error_na:g}", "pass = 1", "ngspice-45 done"]) + "\n"


def fake_run(root, values=None, memory=None, corners=("tt",), rout=120):
    """The files of a signoff run that the fit reads, with made-up figures."""
    spec = root / "spec"
    spec.mkdir(parents=True)
    (root / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {"build/sky130/gds/channel.gds": "ab" * 32}}))
    if values is None:
        values = ["row,where,value,unit,netlist"]
        for corner in corners:
            values += [f"memory_error,{corner},7.5,nA,layout", f"supply_current,{corner} vdd=1.8,36.9,uA,layout"]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    for corner in corners:
        logs = {
            "memory": memory or memory_log(),
            "compliance": f"low_out_v = 0.15\nhigh_signal_v = 0.49\nrout_mohm = {rout}\n",
            "copier_settle": "band_uv = 50\nsettle_ns = 235\n",
            "tgate": "ron_kohm = 25\nworst_v = 0.86\n",
        }
        for bench, text in logs.items():
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
    return root


@pytest.fixture
def sky130():
    return load_kit("sky130")


def test_a_run_is_read_in_its_units(tmp_path, sky130):
    data = model.characterisation(sky130, fake_run(tmp_path), "tt", 1.62)
    assert [level["current"] for level in data["levels"]] == list(CURRENTS)
    assert data["levels"][0]["pd"] == pytest.approx(0.58)
    assert data["levels"][3]["injection"] == pytest.approx(-18e-9)
    assert data["levels"][1]["pd_move"] == pytest.approx(27e-6)
    assert data["supply"] == pytest.approx(36.9e-6)
    assert data["rout"] == pytest.approx(120e6)
    assert data["settle"] == pytest.approx(235e-9)


@pytest.mark.parametrize("rout", [-20, 0])
def test_a_held_output_resistance_that_is_not_positive_fails(tmp_path, sky130, rout):
    with pytest.raises(model.ModelError, match="rout_mohm"):
        model.characterisation(sky130, fake_run(tmp_path, rout=rout), "tt", 1.62)


def test_a_held_output_resistance_just_above_zero_is_read(tmp_path, sky130):
    data = model.characterisation(sky130, fake_run(tmp_path, rout=0.001), "tt", 1.62)
    assert data["rout"] == pytest.approx(1e3)


@pytest.mark.parametrize("row", ["memory_error", "supply_current"])
def test_a_missing_row_fails(tmp_path, sky130, row):
    values = ["row,where,value,unit,netlist", "memory_error,tt,7.5,nA,layout", "supply_current,tt vdd=1.8,36.9,uA,layout"]
    values = [line for line in values if not line.startswith(row)]
    with pytest.raises(model.ModelError, match=row):
        model.characterisation(sky130, fake_run(tmp_path, values=values), "tt", 1.62)


@pytest.mark.parametrize("line", ["memory_error,tt,7.5,nA", "memory_error,tt,seven,nA,layout",
                                  "memory_error,tt,inf,nA,layout"])
def test_an_unparsed_values_line_fails(tmp_path, sky130, line):
    values = ["row,where,value,unit,netlist", line, "supply_current,tt vdd=1.8,36.9,uA,layout"]
    with pytest.raises(model.ModelError, match="values.csv:2"):
        model.characterisation(sky130, fake_run(tmp_path, values=values), "tt", 1.62)


def test_a_row_of_the_schematic_fails(tmp_path, sky130):
    values = ["row,where,value,unit,netlist", "memory_error,tt,7.5,nA,schematic", "supply_current,tt vdd=1.8,36.9,uA,layout"]
    with pytest.raises(model.ModelError, match="not the extracted"):
        model.characterisation(sky130, fake_run(tmp_path, values=values), "tt", 1.62)


@pytest.mark.parametrize("bad", ["pd_move_i5u_uv = 3.7.1", "pd_move_i5u_uv = nan"])
def test_an_unparsed_log_line_fails(tmp_path, sky130, bad):
    memory = memory_log().replace("pd_move_i5u_uv = 29", bad)
    with pytest.raises(model.ModelError, match="run.log"):
        model.characterisation(sky130, fake_run(tmp_path, memory=memory), "tt", 1.62)


def test_a_missing_figure_or_log_fails(tmp_path, sky130):
    memory = memory_log().replace("drift_i2u_na = 2\n", "")
    with pytest.raises(model.ModelError, match="drift_i2u_na"):
        model.characterisation(sky130, fake_run(tmp_path / "figure", memory=memory), "tt", 1.62)
    run = fake_run(tmp_path / "log")
    (run / "spec" / "tgate" / "tt" / "run.log").unlink()
    with pytest.raises(model.ModelError, match="not found"):
        model.characterisation(sky130, run, "tt", 1.62)


def test_logs_of_another_run_fail(tmp_path, sky130):
    with pytest.raises(model.ModelError, match="not from that run"):
        model.characterisation(sky130, fake_run(tmp_path, memory=memory_log(error_na=9.1)), "tt", 1.62)


def test_generate_fails_before_it_writes(tmp_path):
    out = tmp_path / "params.spice"
    # the made-up run holds tt alone, so the next corner fails before any simulation
    with pytest.raises(model.ModelError, match="tt_cold"):
        model.generate("sky130", fake_run(tmp_path / "run"), out, tmp_path / "runs")
    assert not out.exists()


def test_the_fit_finds_a_known_law(sky130):
    vdd = 1.62
    levels = [{"current": current, "pd": vdd - float(model.ekv_vsg(current, *model.law_of(LAW)))} for current in CURRENTS]
    transfer = [{"current": current, "nominal": drop, "drop": drop, "read": float(model.read_current(LAW, current, drop))}
                for current in CURRENTS for drop in (0.025, 0.075)]
    law = model.fit_law({"vdd": vdd, "levels": levels, "transfer": transfer})
    assert law["read_error_pct"] < 0.01
    assert law["level_error_mv"] < 0.01
    for current in CURRENTS:
        assert model.read_current(law, current, 0.05) == pytest.approx(model.read_current(LAW, current, 0.05), rel=1e-4)


def test_gm_is_the_slope_of_the_law():
    vsg = float(model.ekv_vsg(5e-6, *model.law_of(LAW)))
    step = 1e-5
    slope = (model.ekv(vsg + step, *model.law_of(LAW)) - model.ekv(vsg - step, *model.law_of(LAW))) / (2 * step)
    assert model.ekv_gm(vsg, *model.law_of(LAW)) == pytest.approx(slope, rel=1e-6)
    assert model.ekv(vsg, *model.law_of(LAW)) == pytest.approx(5e-6, rel=1e-9)


def test_largest_in_both_orders():
    assert model.largest([("a", 1.0), ("b", 3.0)]) == ("b", 3.0)
    assert model.largest([("b", 3.0), ("a", 1.0)]) == ("b", 3.0)
    assert model.largest([("a", 2.0), ("b", 2.0)]) == ("a", 2.0)
    with pytest.raises(model.ModelError):
        model.largest([])


def printed_for(sky130, extracted, modelled):
    printed = {}
    for case in model.cases(sky130):
        printed[f"ext_{case['name']}_na"] = extracted[case["signal"]]
        printed[f"model_{case['name']}_na"] = modelled[case["signal"]]
    return printed


def test_differences_in_both_senses(sky130):
    reads, memories = model.differences(sky130, printed_for(sky130, {True: 1000.0, False: -5.0}, {True: 1015.0, False: 7.0}))
    assert all(value == pytest.approx(1.5) for _, value in reads)
    assert all(value == pytest.approx(12.0) for _, value in memories)
    reads, memories = model.differences(sky130, printed_for(sky130, {True: 1015.0, False: 7.0}, {True: 1000.0, False: -5.0}))
    assert all(value == pytest.approx(15 / 1015 * 100) for _, value in reads)
    assert all(value == pytest.approx(12.0) for _, value in memories)


def test_a_read_without_signal_fails(sky130):
    with pytest.raises(model.ModelError, match="under signal"):
        model.differences(sky130, printed_for(sky130, {True: -3.0, False: 1.0}, {True: 10.0, False: 1.0}))


@pytest.mark.parametrize("kit_name", KITS)
def test_a_figure_just_past_each_limit_fails(kit_name):
    read, memory = model.row_limit(kit_name, "model_read"), model.row_limit(kit_name, "model_memory")
    assert (read, memory) == (2.0, 20.0)
    for limit in (read, memory):
        assert model.within(limit, limit) == 1
        assert model.within(limit * 1.0001, limit) == 0
    with pytest.raises(model.ModelError):
        model.row_limit(kit_name, "nokit_row")


@pytest.mark.parametrize("kit_name", KITS)
def test_the_committed_cards_say_where_they_came_from(kit_name):
    path = model.params_path(kit_name)
    first = path.read_text().splitlines()[0]
    assert first.startswith(f"* generated by python -m centroidcells.model --kit {kit_name} from the signoff run in build/signoff/{kit_name}")
    assert set(model.corners(kit_name)) == set(model.model_cards(path))


def test_a_corner_without_a_card_fails(tmp_path):
    params = tmp_path / "params.spice"
    params.write_text("* made up\n.model channel_va_tt channel_va\n+ ispec=1e-6\n")
    with pytest.raises(model.ModelError, match="ss_cold"):
        model.compare("sky130", tmp_path / "run", "header.spice", "cells.spice", "ss_cold", params)


def model_alone_deck(kit, osdi, card, photocurrent):
    channel = kit.data["benches"]["channel"]
    clocks = channel_clocks(channel["phases"], [0.0])
    read = channel["memory"]["read"]
    return f"""* the model alone, dark and under photocurrent
.control
pre_osdi {osdi}
.endc
.param vdd=1.62
.model card channel_va {card}
vdd vdd 0 {{vdd}}
vrst rst 0 pwl({clocks['rst']})
vrstb rstb 0 pwl({clocks['rstb']})
vcp cp 0 pwl({clocks['cp']})
vcpb cpb 0 pwl({clocks['cpb']})
vrd rd 0 pwl({clocks['rd']})
vrdb rdb 0 pwl({clocks['rdb']})
{''.join(f'''iset{name} iset{name} 0 dc 10u
ibias{name} ibias{name} 0 dc 1u
cpd{name} pd{name} 0 5p
n{name} vdd 0 pd{name} out{name} iset{name} ibias{name} rst rstb cp cpb rd rdb card
rread{name} out{name} mid{name} 10k
vmid{name} mid{name} 0 dc 0.81
cread{name} out{name} 0 15.9p
''' for name in ('dark', 'lit'))}
iphlit pdlit 0 pwl(0 0 {model.SIGNAL_START:g} 0 {model.SIGNAL_START + 2e-9:g} {photocurrent:g})
.control
tran 10n {read:g} 0 0.5u
meas tran dark find i(vmiddark) at={read:g}
meas tran lit find i(vmidlit) at={read:g}
meas tran start find v(pdlit) at={model.SIGNAL_START:g}
meas tran end find v(pdlit) at={read:g}
let drop_mv = (start - end) * 1e3
let dark_na = dark * 1e9
let lit_na = lit * 1e9
echo "drop_mv = $&drop_mv"
echo "dark_na = $&dark_na"
echo "lit_na = $&lit_na"
quit
.endc
.end
"""


def test_the_compiled_model_against_a_hand_calculation(tmp_path, sky130):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = tmp_path / "channel.osdi"
    done = subprocess.run(["openvaf", "-o", str(osdi), str(model.VERILOGA / "channel.va")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    offset, cpd = -10e-9, 0.2e-12
    card = " ".join(f"{name}={value:g}" for name, value in {
        **{key: LAW[key] for key in ("ispec", "vth", "slope", "theta", "ratio")},
        "cpd": cpd, "offset1": offset, "offset2": offset, "offset3": offset, "offset4": offset, "rout": 1e12}.items())
    hold = sky130.data["benches"]["channel"]["memory"]["read"] - model.SIGNAL_START
    photocurrent = 0.5e-9
    (tmp_path / "alone.sp").write_text(model_alone_deck(sky130, osdi, card, photocurrent))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    output = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.stdout.splitlines()
               if line.split(" = ")[0] in ("drop_mv", "dark_na", "lit_na")}
    assert set(printed) == {"drop_mv", "dark_na", "lit_na"}, output.stdout[-2000:] + output.stderr[-2000:]

    # pd falls by the photocurrent's charge over the photodiode and the model's own capacitance
    drop = photocurrent * hold / (5e-12 + cpd)
    assert printed["drop_mv"] == pytest.approx(drop * 1e3, rel=0.005)

    # dark, the read is the offset alone; lit, gm times the drop within its curvature, and the law itself closely
    assert printed["dark_na"] == pytest.approx(offset * 1e9, abs=0.2)
    gm = float(model.ekv_gm(model.ekv_vsg(10e-6, *model.law_of(LAW)), *model.law_of(LAW)) * LAW["ratio"])
    signal = printed["lit_na"] * 1e-9 - offset
    assert signal == pytest.approx(gm * drop, rel=0.05)
    assert signal == pytest.approx(float(model.read_current(LAW, 10e-6, printed["drop_mv"] * 1e-3)), rel=0.005)
    assert math.isfinite(printed["lit_na"]) and np.sign(signal) == 1


def test_a_start_up_file_without_the_model_fails(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(model.ModelError, match=r"\[spice\] osdi"):
        model.run_signoff_deck("* deck\n.end\n", tmp_path / "run")

import re
from pathlib import Path

import pytest

from centroidcells import crossings
from centroidcells.crossings import CrossingError, Result, Row
from centroidcells.kits import KitError
from centroidcells.sim import SimulationError, figures, run_deck

CASES = Path(__file__).parent / "cases"
BENCHES = ("memory", "compliance", "supply", "gain", "settle")
LOW = {"sky130": 1.4, "sg13g2": 1.0}
MINIMUM = {"sky130": 1.62, "sg13g2": 1.08}
CROSSED = {"sky130": ("low", "high"), "sg13g2": ("bcs", "wcs")}
STANDIN = {"gm": 100e-6, "top": 0.02, "bottom": 0.03, "slope": 0.0, "offset": 0.0, "rout": 1e12,
           "rcopy": 1e3, "quiescent": 0.0, "sag": 0.0, "couple": 1e-21}


def standin(kit, bench, tmp_path, **params):
    """A crossing deck run on the behavioural channel of the bench tests, read as the runner reads it."""
    values = dict(STANDIN, **params)
    head = "".join(f".param {key}={value:g}\n" for key, value in values.items())
    body = crossings.bench_deck(kit, bench).split("\n", 1)[1]
    deck = f"* stand-in channel\n.param vdd={MINIMUM[kit.name]}\n{head}" + (CASES / "channel_standin.spice").read_text() + body
    return crossings.reading(kit, bench, run_deck(kit, deck, tmp_path))


def result(row, value, name="case"):
    case = crossings.Case(name, "memory", None, 1.0, "error_na", row)
    return Result(case, value, {})


# the case list

def test_the_case_list_is_complete(kit):
    found = crossings.cases(kit)
    names = [case.name for case in found]
    low, minimum = (f"{value:g}".replace(".", "p") + "v" for value in (LOW[kit.name], MINIMUM[kit.name]))
    slow, fast = CROSSED[kit.name]
    expected = set()
    for bench in BENCHES:
        for corner in ("ss_cold", "ff_hot"):
            expected |= {f"{bench}_{corner}_{low}", f"{bench}_{corner}_{minimum}", f"{bench}_{corner}_vm0p65",
                         f"{bench}_{corner}_vm1p35"}
        expected |= {f"{bench}_ss_cold_cap{slow}", f"{bench}_ff_hot_cap{fast}"}
    expected |= {f"step_ss_cold_{low}", f"step_ff_hot_{low}"}
    if kit.name == "sg13g2":
        expected.add("repeat_sf_hot_1p08v")
    assert len(names) == len(set(names))
    assert set(names) == expected


def test_each_case_runs_where_its_name_says(kit):
    for case in crossings.cases(kit):
        assert (case.corner.process, case.corner.temp) in (("ss", -40), ("ff", 85), ("sf", 85))
        if case.name.endswith(("_1p4v", "_1v")):
            assert case.vdd == LOW[kit.name] and case.scale == 1.0
        if "_vm" in case.name:
            assert case.scale in (0.65, 1.35) and case.vdd == MINIMUM[kit.name]
        if case.bench == "repeat":
            assert (kit.name, case.corner.name, case.vdd) == ("sg13g2", "sf_hot", 1.08)
    rows = {case.bench: case.row.name for case in crossings.cases(kit)}
    assert rows["memory"] == rows["step"] == "memory_error"
    assert (rows["compliance"], rows["supply"], rows["settle"]) == ("compliance", "supply_current", "settling")


def test_wrong_kit_fails(capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        crossings.cases("nokit")
    assert crossings.main(["--kit", "nokit", "--list"]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# judging

@pytest.mark.parametrize("name", ["memory_error", "compliance", "supply_current", "settling"])
def test_a_figure_just_past_a_limit_is_a_miss(kit, name):
    row = crossings.row(kit, name)
    assert row.bound == "max"
    assert crossings.met(row, row.limit)
    assert not crossings.met(row, row.limit * 1.0001)
    assert not crossings.met(row, float("nan"))


def test_a_gain_that_loses_its_sense_is_a_miss():
    row = crossings.POSITIVE_GAIN
    assert crossings.met(row, 1e-3)
    assert not crossings.met(row, 0.0)
    assert not crossings.met(row, -50.0)


@pytest.mark.parametrize("offset, kept", [(99.5e-9, True), (100.5e-9, False)])
def test_memory_error_just_inside_and_past_the_limit(kit, tmp_path, offset, kept):
    value, _ = standin(kit, "memory", tmp_path, offset=offset)
    assert value == pytest.approx(offset * 1e9, abs=0.05)
    assert crossings.met(crossings.row(kit, "memory_error"), value) is kept


def test_a_negative_memory_error_is_judged_by_its_size(kit, tmp_path):
    value, found = standin(kit, "memory", tmp_path, offset=-120e-9)
    assert found["error_i10u_na"] == pytest.approx(-120, abs=0.05)
    assert not crossings.met(crossings.row(kit, "memory_error"), value)


def test_the_step_reads_the_second_copy(kit, tmp_path):
    # slope times the stored current: 10 nA at 1 uA, where 100 nA would mean the second copy kept 10 uA
    value, found = standin(kit, "step", tmp_path, slope=0.01)
    assert found["error_step_na"] == pytest.approx(10, abs=0.2)
    assert found["error_fresh_na"] == pytest.approx(10, abs=0.2)
    assert value == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_picked_in_both_orders(order):
    memory = Row("memory_error", "max", 100.0, "nA")
    pair = [result(memory, 40.0, "small"), result(memory, 80.0, "large")]
    assert crossings.worst([pair[index] for index in order]).case.name == "large"
    gain = crossings.POSITIVE_GAIN
    pair = [result(gain, 120.0, "high"), result(gain, 75.0, "low")]
    assert crossings.worst([pair[index] for index in order]).case.name == "low"
    # across rows the least margin wins: 0.59 V of 0.6 V before 80 nA of 100 nA
    compliance = Row("compliance", "max", 0.6, "V")
    pair = [result(compliance, 0.59, "compliance"), result(memory, 80.0, "memory")]
    assert crossings.worst([pair[index] for index in order]).case.name == "compliance"


# output that cannot be read

@pytest.mark.parametrize("output", [
    "",
    "error_i10u_na = 12.5\ninjection_i10u_na = 1.0\n",
    "error_i10u_na = nan\ninjection_i10u_na = 1.0\ndrift_i10u_na = 11.5\n",
    "error_i10u_na = 1.2.3\ninjection_i10u_na = 1.0\ndrift_i10u_na = 11.5\n",
    "error_i10u_na = \ninjection_i10u_na = 1.0\ndrift_i10u_na = 11.5\n",
])
def test_missing_or_garbled_output_fails(kit, output):
    with pytest.raises(SimulationError):
        crossings.reading(kit, "memory", output)


def test_a_deck_that_prints_no_figure_fails(kit, tmp_path):
    output = run_deck(kit, "* nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n", tmp_path)
    with pytest.raises(SimulationError, match="figures not printed"):
        crossings.reading(kit, "compliance", output)
    with pytest.raises(SimulationError):
        figures(output, ["headroom_v"])


def test_a_case_without_its_netlists_fails(kit, tmp_path):
    case = crossings.cases(kit)[0]
    with pytest.raises(CrossingError, match="not found"):
        crossings.run(kit, case, tmp_path / "run", build=tmp_path / "empty")


def test_a_case_that_did_not_run_fails_the_kit():
    row = Row("memory_error", "max", 100.0, "nA")
    chosen = [crossings.Case("a", "memory", None, 1.0, "error_na", row),
              crossings.Case("b", "memory", None, 1.0, "error_na", row)]
    lines, status = crossings.verdict(chosen, [result(row, 10.0, "a")], {"b"}, set())
    assert status == 1 and "ERROR" in lines[-1]
    lines, status = crossings.verdict(chosen, [result(row, 10.0, "a"), result(row, 101.0, "b")], set(), set())
    assert status == 1 and "FAIL" in lines[-1]
    lines, status = crossings.verdict(chosen, [result(row, 10.0, "a"), result(row, 101.0, "b")], set(), {"b"})
    assert status == 0 and "OPEN" in lines[-1]
    # a listed case that is met is a stale row
    lines, status = crossings.verdict(chosen, [result(row, 10.0, "a"), result(row, 10.0, "b")], set(), {"b"})
    assert status == 1


def test_pending_rows_are_read_by_kit(tmp_path):
    path = tmp_path / "pending"
    path.write_text("crossings:settle_ss_cold_1v:sg13g2  reason\ncrossings:all  reason\n"
                    "crossings:compliance_ss_cold_1p4v:sky130  reason\n\ncells:channel  reason\n")
    assert crossings.listed("sg13g2", path) == {"settle_ss_cold_1v"}
    assert crossings.listed("sky130", path) == {"compliance_ss_cold_1p4v"}


# decks and models

def test_the_header_takes_the_corner_and_its_passives(kit):
    slow, fast = crossings.extremes(kit)
    text = crossings.header(kit, slow, LOW[kit.name])
    assert ".temp -40" in text and f".param vdd={LOW[kit.name]:g}" in text and ".option seed=1" in text
    passive = {"sky130": "res_high__cap_high", "sg13g2": "cap_wcs"}[kit.name]
    assert passive in text
    assert ".temp 85" in crossings.header(kit, fast, MINIMUM[kit.name])


def test_a_moved_v_m_changes_only_its_device(kit):
    key, (width, length) = crossings.vm_device(kit)
    cell = crossings.moved(kit, crossings.on_grid(kit, length * 0.65))
    nominal = crossings.nominal(kit)
    assert cell.name == "channel"
    changed = {part.name for part in cell.tree()} - {part.name for part in nominal.tree()}
    assert len(changed) == 2 and all(key in name for name in changed)
    core = cell.children[-1].children[0]
    assert core.params[key] == [width, crossings.on_grid(kit, length * 0.65)]
    assert nominal.children[-1].children[0].params[key] == [width, length]


def test_the_benches_keep_their_read_and_filter(kit):
    values = kit.data["benches"]["channel"]
    memory = crossings.bench_deck(kit, "memory")
    assert f"at={values['memory']['read']:g}" in memory
    assert f"{values['filter']['r']:g}" in memory and f"{values['filter']['c']:g}" in memory
    second = crossings.read_period(kit)
    step = crossings.bench_deck(kit, "step")
    assert f"at={second + values['memory']['read']:.9g}" in step


def test_relative_folders_give_whole_include_paths(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for part in crossings.nominal(kit).tree():
        path = tmp_path / "built" / kit.name / "netlist" / f"{part.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(part.netlist())
    decks = []

    def fake(kit, text, folder, name="deck"):
        decks.append(text)
        return "error_i10u_na = 5\ninjection_i10u_na = 1\ndrift_i10u_na = 4\n"

    monkeypatch.setattr(crossings, "run_deck", fake)
    case = next(case for case in crossings.cases(kit) if case.bench == "memory")
    found = crossings.run(kit, case, Path("runs") / case.name, build=Path("built"))
    assert found.value == 5 and found.met
    includes = [line.split(None, 1)[1] for line in decks[0].splitlines() if line.startswith(".include")]
    cells = Path(includes[1]).read_text().splitlines()
    assert all(Path(path).is_absolute() for path in includes + [line.split(None, 1)[1] for line in cells])


def test_the_v_m_search_meets_its_target_or_fails_within_its_count(kit, tmp_path, monkeypatch):
    key, (_, length) = crossings.vm_device(kit)
    case = next(case for case in crossings.cases(kit) if case.scale == 0.65)
    calls = []

    def law(kit, cell, folder, header_path, build, moved_cell=True):
        calls.append(folder)
        drawn = cell.children[-1].children[0].params[key][1] if moved_cell else length
        return 0.1 * (drawn / length) ** 0.8, 0.4

    monkeypatch.setattr(crossings, "operating_vm", law)
    cell, printed = crossings.search(kit, case, tmp_path, tmp_path / "header.spice", tmp_path)
    assert printed["vm_v"] == pytest.approx(0.065, rel=crossings.SEARCH_WITHIN)
    assert len(calls) <= crossings.SEARCH_RUNS + 1

    # a V_M that no length moves
    def stuck(kit, cell, folder, header_path, build, moved_cell=True):
        calls.append(folder)
        return 0.1, 0.4

    calls.clear()
    monkeypatch.setattr(crossings, "operating_vm", stuck)
    with pytest.raises(CrossingError, match="V_M"):
        crossings.search(kit, case, tmp_path, tmp_path / "header.spice", tmp_path)
    assert len(calls) <= crossings.SEARCH_RUNS + 1


# the extracted channel

PORTS = "vdd vss pd out iset ibias rst rstb cp cpb rd rdb"
VM_NETS = {"sky130": "xcopier_xgrgc_vm xcopier_xgrgc_vmgen vss vss", "sg13g2": "xcopier_xgrgc_vm vdd vss vss"}


def extracted_netlist(kit, path, devices=1, length=None, subckt="channel", ports=PORTS, extra=()):
    """A flat channel as signoff writes it, cut down to the V_M generator, g1 and x."""
    _, (width, drawn) = crossings.vm_device(kit)
    nmos = kit.device("nmos").name
    lines = ["* channel, extracted by Magic", f".subckt {subckt} {ports}",
             f"X0 xcopier_xgrgc_vmgen xcopier_xgrgc_vmgen xcopier_xgrgc_vm vss {nmos} {kit.size(2.4, 1.5)}"]
    lines += [f"X{index + 1} {VM_NETS[kit.name]} {nmos} ad=0.29 pd=2.58 {kit.size(width, length or drawn)}"
              for index in range(devices)]
    lines += [f"X9 xcopier_g1 cp x vss {nmos} {kit.size(1.5, 0.15)}", "Cw0 xcopier_g1 x 1.2e-15", *extra,
              f".ends {subckt}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_an_extracted_channel_takes_flat_probes_and_a_moved_length(kit, tmp_path):
    channel = crossings.extracted_channel(kit, extracted_netlist(kit, tmp_path / "extracted.spice"))
    _, (_, length) = crossings.vm_device(kit)
    assert channel.length == length and len(channel.vm_lines) == 1
    settle = channel.probed(crossings.bench_deck(kit, "settle"))
    assert "v(xstep.xcopier_g1)" in settle and "xcopier.g1" not in settle
    assert "vgr xrout.xcopier_g1 0" in channel.probed(crossings.bench_deck(kit, "compliance"))
    assert "v(xdut.xcopier_xgrgc_vm)" in channel.probed(crossings.vm_deck(kit))
    before = channel.write(tmp_path).read_text().splitlines()
    after = channel.write(tmp_path, 7.5).read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 1 and f"l={7.5:g}{kit.data['length_unit']}" in changed[0][1]


def test_a_probe_of_a_net_the_extracted_channel_lacks_fails(kit, tmp_path):
    path = extracted_netlist(kit, tmp_path / "extracted.spice")
    path.write_text(path.read_text().replace("xcopier_g1", "xcopier_g2"))
    channel = crossings.extracted_channel(kit, path)
    with pytest.raises(CrossingError, match="no net xcopier_g1"):
        channel.probed(crossings.bench_deck(kit, "compliance"))


def test_a_missing_extracted_netlist_fails(kit, tmp_path, capsys):
    missing = tmp_path / "signoff" / kit.name / "netlists" / "channel.spice"
    with pytest.raises(CrossingError, match="not found"):
        crossings.extracted_channel(kit, missing)
    assert crossings.main(["--kit", kit.name, "--extracted", str(missing), "--list"]) == 2
    assert f"{missing} not found" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    ({"subckt": "chan"}, "0 subcircuits channel"),
    ({"ports": "vdd vss pd out iset ibias rst rstb cp cpb rdb rd"}, "ports"),
    ({"extra": ["M1 x cp xcopier_g1 vss nmos"]}, "unreadable line"),
])
def test_a_garbled_extracted_netlist_fails(kit, tmp_path, garble, message):
    path = extracted_netlist(kit, tmp_path / "extracted.spice", **garble)
    with pytest.raises(CrossingError, match=message):
        crossings.extracted_channel(kit, path)


def test_an_extracted_netlist_without_its_end_or_text_fails(kit, tmp_path):
    path = extracted_netlist(kit, tmp_path / "extracted.spice")
    path.write_text(path.read_text().replace(".ends channel", ""))
    with pytest.raises(CrossingError, match="no .ends"):
        crossings.extracted_channel(kit, path)
    path.write_bytes(b"\x8b\xff\x00channel")
    with pytest.raises(CrossingError, match="not a text netlist"):
        crossings.extracted_channel(kit, path)


@pytest.mark.parametrize("devices, length", [(0, None), (2, None), (1, 3.0)])
def test_the_v_m_device_is_found_once_at_its_size(kit, tmp_path, devices, length):
    path = extracted_netlist(kit, tmp_path / "extracted.spice", devices, length)
    with pytest.raises(CrossingError, match="V_M device"):
        crossings.extracted_channel(kit, path)


def test_an_extracted_case_runs_on_its_own_copy(kit, tmp_path, monkeypatch):
    channel = crossings.extracted_channel(kit, extracted_netlist(kit, tmp_path / "extracted.spice"))
    _, (_, length) = crossings.vm_device(kit)
    decks = []

    def fake(kit, text, folder, name="deck"):
        decks.append(text)
        if name == "vm":
            drawn = re.search(rf"{VM_NETS[kit.name]} \S+ .*\bl=([\d.]+)", (Path(folder) / "channel.spice").read_text())
            return f"vm_v = {0.1 * (float(drawn.group(1)) / length) ** 0.8}\nx_v = 0.4\n"
        return "error_i10u_na = 5\ninjection_i10u_na = 1\ndrift_i10u_na = 4\n"

    monkeypatch.setattr(crossings, "run_deck", fake)
    case = next(case for case in crossings.cases(kit) if case.bench == "memory" and case.scale == 0.65)
    found = crossings.run(kit, case, tmp_path / "run", build=tmp_path / "empty", extracted=channel)
    assert found.printed["vm_v"] == pytest.approx(0.065, rel=crossings.SEARCH_WITHIN)
    includes = [line.split(None, 1)[1] for line in decks[-1].splitlines() if line.startswith(".include")]
    assert includes[1] == str((tmp_path / "run" / "channel.spice").resolve())
    assert f"l={found.printed['vm_length_um']:g}" in Path(includes[1]).read_text()
    assert all("xcopier." not in deck for deck in decks)


def test_extracted_rows_are_kept_apart(tmp_path):
    path = tmp_path / "pending"
    path.write_text("crossings:settle_ss_cold_1v:sg13g2  reason\ncrossings:extracted_settle_ff_hot_1v:sg13g2  reason\n")
    assert crossings.listed("sg13g2", path, prefix=crossings.EXTRACTED_ROWS) == {"settle_ff_hot_1v"}
    assert "settle_ss_cold_1v" in crossings.listed("sg13g2", path)
    row = Row("settling", "max", 1000.0, "ns")
    chosen = [crossings.Case("settle_ss_cold_1v", "settle", None, 1.0, "settle_ns", row)]
    lines, status = crossings.verdict(chosen, [result(row, 1500.0, "settle_ss_cold_1v")], set(), set(), "extracted_")
    assert status == 1 and "extracted_settle_ss_cold_1v" in lines[0]

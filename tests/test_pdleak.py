import math

import pytest

from centroidcells import copyrange, pdleak
from centroidcells.kits import KitError
from centroidcells.sim import SimulationError

ROLES = {"xrmn": "nmos", "xrdna": "nmos", "xrmp": "pmos", "xrdpa": "pmos"}
GOOD = {
    "level": "0.616187", "mg": "0.828248", "replica": "0.616187", "drain": "9.65334e-06", "overdrive": "0.108427",
    "mg_gate": "9.95115e-12", "switch": "-2.64324e-12", "junction": "7.42365e-14", "net": "7.38215e-12",
    "capacitance": "8.74315e-14", "points": "3", "gm": "0.000128441",
    "junction_xrmn": "-1.29952e-15", "junction_xrdna": "-1.34379e-15", "junction_xrmp": "3.85828e-14",
    "junction_xrdpa": "3.8297e-14",
}


def output(**changes):
    values = dict(GOOD, **changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def read(**changes):
    return pdleak.reading(output(**changes), "tt", 10e-6, ROLES)


def point(corner, current, net, gm=100e-6):
    return pdleak.Point(corner, current, 0.6, current, gm, net, 0.0, 0.0, net)


def test_drift_error_by_hand():
    # 100 uS x 1 pA x 100 us / 5 pF = 2 nA, and current into pd turns the output down
    assert pdleak.drift_error(100e-6, 1e-12) == pytest.approx(-2e-9, rel=1e-9)
    assert pdleak.drift_error(100e-6, -1e-12) == pytest.approx(2e-9, rel=1e-9)
    assert pdleak.drift_error(100e-6, 1e-12, hold=50e-6) == pytest.approx(-1e-9, rel=1e-9)


def test_error_of_a_good_output():
    found = read()
    assert found.error == pytest.approx(-0.000128441 * 7.38215e-12 * 100e-6 / 5e-12)
    assert found.error == pytest.approx(-18.96e-9, abs=0.01e-9)
    assert found.move == pytest.approx(7.38215e-12 * 100e-6 / (5e-12 + 8.74315e-14))


@pytest.mark.parametrize("changes", [
    {"net": None},
    {"junction_xrdpa": None},
    {"gm": "**garbled**"},
    {"switch": "nan"},
    {"points": "2"},
    {"gm": "-1e-6"},
    {"drain": "0"},
    {"capacitance": "0"},
    {"replica": "0.617188"},
    {"net": "7.49e-12"},
    {"junction_xrmn": "2e-20"},
    {"junction_xrmp": "-2e-20"},
])
def test_bad_output_fails(changes):
    with pytest.raises(SimulationError):
        read(**changes)


def test_edges_just_inside_are_read():
    assert read(replica="0.617186").level == 0.616187
    assert read(junction_xrmn="1e-20", junction_xrmp="-1e-20").gm == 0.000128441
    # the terms add up to 7.38215 pA; 1 % of the largest term is 0.0995 pA
    assert read(net="7.48e-12").net == 7.48e-12


def test_empty_output_fails():
    with pytest.raises(SimulationError, match="not printed"):
        pdleak.reading("", "tt", 10e-6, ROLES)


def test_budget_edge():
    for kit_name, budget in pdleak.BUDGET.items():
        assert pdleak.within_budget(kit_name, budget)
        assert not pdleak.within_budget(kit_name, budget * 1.001)
    assert pdleak.BUDGET == {"sky130": 5e-9, "sg13g2": 70e-9}


def test_agreement_catches_a_factor_of_two_and_a_sign():
    assert pdleak.agrees(10e-6, 11.99e-6) and pdleak.agrees(-10e-6, -8.01e-6)
    assert not pdleak.agrees(10e-6, 12.01e-6)
    assert not pdleak.agrees(10e-6, 20e-6) and not pdleak.agrees(10e-6, 5e-6)
    assert not pdleak.agrees(10e-6, -10e-6)


def test_worst_and_spread_in_both_orders():
    small, large = point("tt", 1e-6, 1e-12), point("ff_hot", 1e-6, -3e-12)
    assert pdleak.worst([small, large]) is large
    assert pdleak.worst([large, small]) is large
    with pytest.raises(ValueError):
        pdleak.worst([])
    pairs = [point("tt", 1e-6, -1e-12), point("tt", 10e-6, 2e-12, gm=200e-6)]
    for ordered in (pairs, pairs[::-1]):
        # +2 nA at 1 uA and -8 nA at 10 uA
        assert pdleak.spreads(ordered)["tt"] == pytest.approx(10e-9)


def test_largest_in_both_orders():
    values = {"tt": 20e-9, "ff_hot": 72e-9, "sf_hot": 66e-9}
    assert pdleak.largest(values) == ("ff_hot", 72e-9)
    assert pdleak.largest(dict(reversed(values.items()))) == ("ff_hot", 72e-9)
    with pytest.raises(ValueError):
        pdleak.largest({})


def test_gain_mismatch_by_hand():
    assert pdleak.gain_mismatch([99e-6, 101e-6]) == pytest.approx(math.sqrt(2) / 100)
    assert pdleak.gain_mismatch([101e-6, 99e-6]) == pytest.approx(math.sqrt(2) / 100)
    with pytest.raises(ValueError):
        pdleak.gain_mismatch([100e-6])
    with pytest.raises(ValueError):
        pdleak.gain_mismatch([-1e-6, 0.5e-6])


def test_top_headroom_edges():
    voltage = [0.54 + 0.01 * step for step in range(55)]
    # flat at 10 uA up to 0.90 V, then 99.9 nA short at 0.91 V and 100.1 nA short at 0.92 V
    current = [10e-6] * 37 + [10e-6 - 99.9e-9, 10e-6 - 100.1e-9] + [5e-6] * 16
    assert voltage[37] == pytest.approx(0.91)
    assert pdleak.top_headroom(voltage, current, 1.08) == pytest.approx(1.08 - 0.91)
    assert pdleak.top_headroom(voltage, [10e-6] * 55, 1.08) == pytest.approx(0.0)
    rising = current[:37] + [10e-6 + 100.1e-9] + [10e-6] * 17
    assert pdleak.top_headroom(voltage, rising, 1.08) == pytest.approx(1.08 - 0.90)


@pytest.mark.parametrize("voltage, current", [
    ([0.54], [10e-6]),
    ([0.54, 0.55], [10e-6]),
    ([0.55, 0.54], [10e-6, 10e-6]),
    ([0.54, 0.55], [0.0, 10e-6]),
])
def test_top_headroom_of_a_bad_sweep_fails(voltage, current):
    with pytest.raises(ValueError):
        pdleak.top_headroom(voltage, current, 1.08)


def fake_run(text, sweep=None):
    def run(kit, deck, folder, name="deck"):
        if sweep is not None:
            (folder / "top.txt").write_text(sweep)
        return text
    return run


@pytest.mark.parametrize("text", ["", "gm = 1e-4\ndrain = 1e-5\n", "points = 3\ndrain = 1e-5\ngm = x\n",
                                  "points = 3\ndrain = 1e-5\ngm = -1e-4\n"])
def test_bad_mismatch_sample_fails(monkeypatch, tmp_path, text):
    monkeypatch.setattr(pdleak, "run_deck", fake_run(text))
    with pytest.raises(SimulationError):
        pdleak.sampled_gm("sg13g2", (2.0, 0.8), 4, 0.8, 1, tmp_path)


@pytest.mark.parametrize("text", ["", "drain = 9.65e-06\n", "drain = 9.65e-06\nnoise = 0\n",
                                  "drain = 9e-06\nnoise = 2.5e-05\n"])
def test_bad_noise_output_fails(monkeypatch, tmp_path, text):
    monkeypatch.setattr(pdleak, "run_deck", fake_run(text))
    with pytest.raises(SimulationError):
        pdleak.input_noise("sg13g2", (2.0, 0.8), 4, pdleak.Point("tt", 10e-6, 0.6, 9.65e-6, 1e-4, 0, 0, 0, 0,
                                                                 mg=0.8), tmp_path)


@pytest.mark.parametrize("sweep", [None, "v-sweep i(vx)\n0.54 1e-05\n0.55 oops\n", "v-sweep i(vx)\n0.54 1e-05\n"])
def test_bad_top_sweep_fails(monkeypatch, tmp_path, sweep):
    monkeypatch.setattr(pdleak, "run_deck", fake_run("points = 541\n", sweep))
    corner = copyrange.corners("sg13g2", ["tt"])[0]
    with pytest.raises(SimulationError, match="top headroom"):
        pdleak.headroom_at("sg13g2", (2.0, 0.8), 4, corner, tmp_path)


def test_missing_move_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pdleak, "run_deck", fake_run("reset = 0.6\ninjection = 3e-05\n"))
    corner = copyrange.corners("sg13g2", ["tt"])[0]
    with pytest.raises(SimulationError, match="move"):
        pdleak.held_move("sg13g2", corner, 10e-6, tmp_path)


def test_failed_run_fails(tmp_path):
    corner = copyrange.Corner("bad", "nocorner", 27, 1.08)
    with pytest.raises(SimulationError):
        pdleak.hold_point("sg13g2", corner, 10e-6, tmp_path)


def test_unknown_kit_and_size_fail(capsys):
    assert pdleak.main(["--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    with pytest.raises(KitError):
        pdleak.design("sg13g2", (2.005, 0.8), 4)


def test_term_circuit_probes_every_pd_device(kit):
    _, cell = pdleak.design(kit.name)
    found, mg = pdleak.term_devices(kit, cell)
    probed = {device["name"]: device["junctions"] for device in found if device["probe"]}
    assert kit.device("pmos").name in mg["path"]
    # the main devices have their drain on pd, the pd-side dummies both diffusions
    assert probed == {"xrmn": [pdleak.OPERATING[kit.name][1][0]], "xrdna": list(pdleak.OPERATING[kit.name][1]),
                      "xrmp": [pdleak.OPERATING[kit.name][1][0]], "xrdpa": list(pdleak.OPERATING[kit.name][1])}
    gates = [device for device in found if device["gate"] == "gate"]
    assert len(gates) == cell.params["pair_units"]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    root = tmp_path_factory.mktemp("pdleak")
    corner = copyrange.corners("sg13g2", ["tt"])[0]
    found = pdleak.hold_point("sg13g2", corner, 10e-6, root / "terms")
    return found, pdleak.held_move("sg13g2", corner, 10e-6, root / "hold")


def test_terms_point_the_expected_way(typical):
    found, _ = typical
    assert found.mg_gate > 0 and found.switch < 0 and found.junction > 0
    assert found.drain == pytest.approx(10e-6, rel=0.05)
    assert 0 < found.capacitance < 0.5e-12


def test_transient_move_matches_the_dc_terms(typical):
    found, move = typical
    assert pdleak.agrees(found.move, move), (found.move, move)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_mismatch_follows_the_seed(tmp_path, kit_name):
    size = (2.0, 0.8)
    first, again, other = (pdleak.sampled_gm(kit_name, size, 4, 0.8 if kit_name == "sg13g2" else 1.1, seed,
                                             tmp_path / f"{index}") for index, seed in enumerate((1, 1, 2)))
    assert first == again
    assert first != other


@pytest.mark.parametrize("kit_name, corner, section", [("sg13g2", "ff_cold", "mos_ff_mismatch"),
                                                       ("sky130", "ff_cold", " ff"), ("sg13g2", "tt", "mos_tt_mismatch")])
def test_mismatch_sample_takes_its_corner(monkeypatch, tmp_path, kit_name, corner, section):
    decks = []

    def run(kit, deck, folder, name="deck"):
        decks.append(deck)
        return "points = 3\ndrain = 1e-6\ngm = 2e-5\n"

    monkeypatch.setattr(pdleak, "run_deck", run)
    assert pdleak.sampled_gm(kit_name, (2.0, 0.8), 4, 0.8, 3, tmp_path, 1e-6, corner) == 2e-5
    model = next(line for line in decks[0].splitlines() if line.startswith(".lib"))
    assert model.endswith(section)
    assert ".temp -40" in decks[0] if corner.endswith("cold") else ".temp 27" in decks[0]
    assert "iset set 0 dc 1e-06" in decks[0]

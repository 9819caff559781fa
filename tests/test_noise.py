"""The noise bench's statistics, spectra, source sizing and self-checks, on stand-ins of known value."""
import math
import os
import shutil
import struct
import subprocess

import numpy as np
import pytest

from centroidcells import noise
from centroidcells.noise import NoiseError

RNG_SEED = 20261223


def test_spread_removes_the_mean():
    # a known offset of 50 nA and a known spread of 3 nA: the spread comes back, the offset only as the mean
    rng = np.random.default_rng(RNG_SEED)
    values = 50e-9 + 3e-9 * rng.standard_normal(4000)
    deviation, mean = noise.spread(values)
    assert deviation == pytest.approx(3e-9, rel=0.05)
    assert mean == pytest.approx(50e-9, abs=0.5e-9)
    # the same spread about another offset gives the same deviation
    assert noise.spread(values - 50e-9)[0] == pytest.approx(deviation, rel=1e-9)


def test_spread_of_too_few_or_broken_reads_fails():
    with pytest.raises(NoiseError):
        noise.spread([1e-9])
    with pytest.raises(NoiseError):
        noise.spread([1e-9, float("nan"), 2e-9])


def test_bound_over_ten_reads_matches_its_hand_value():
    # chi-square of 9 degrees of freedom: 3.325 at its 5 % point and 16.919 at its 95 % point (tables)
    upper, lower = noise.bound_factors(10)
    assert upper == pytest.approx(math.sqrt(9 / 3.32511), rel=1e-4)
    assert lower == pytest.approx(math.sqrt(9 / 16.9190), rel=1e-4)
    assert upper == pytest.approx(1.6452, abs=1e-4)


def test_bound_of_one_read_fails():
    with pytest.raises(NoiseError):
        noise.bound_factors(1)


def test_a_spread_just_past_the_limit_is_not_passed():
    upper, lower = noise.bound_factors(10)
    limit = 300.0
    just_under = limit / upper * 0.999
    just_over = limit / upper * 1.001
    assert noise.decides(just_under, 10, limit)
    assert not noise.decides(just_over, 10, limit)
    # a spread whose lower bound is past the limit decides the row too, as a miss
    assert noise.decides(limit / lower * 1.001, 10, limit)
    # the printed figure is the upper bound, so the case just past the limit prints over it
    reads = np.array([-1.0, 1.0] * 5) * just_over / math.sqrt(10 / 9) * 1e-6 * 100e-6
    figures = noise.level_figures(list(reads), 100.0)
    assert figures["input_uv"] > limit
    assert figures["input_uv"] == pytest.approx(limit * 1.001, rel=1e-6)


def test_stopping_count_stops_at_the_first_deciding_look():
    looks = (5, 8, 12)
    small = [1.0, -1.0, 1.0, -1.0, 0.0] + [5.0, -5.0] * 10
    assert noise.stopping_count(small, looks, limit=10.0) == 5
    # a spread near the limit is undecided at every look and stops at the last
    near = list(np.array([1.0, -1.0] * 10))
    deviation = noise.spread(near[:12])[0]
    assert noise.stopping_count(near, looks, limit=deviation * 1.05) == 12
    # fewer reads than the rule needs give the last look's count, which the deck's output then lacks
    assert noise.stopping_count(near[:6], looks, limit=deviation * 1.05) == 12


def test_looking_five_times_raises_the_chance_of_a_pass():
    # reads of a channel whose true figure is exactly the limit: one look at a fixed count passes 5 % of them;
    # the bench's five looks pass more, which doc/channel.rst states
    rng = np.random.default_rng(RNG_SEED)
    looks = (5, 8, 12, 18, 27)
    passed = 0
    trials = 2000
    for _ in range(trials):
        reads = list(rng.standard_normal(looks[-1]))
        count = noise.stopping_count(reads, looks, limit=1.0)
        if noise.spread(reads[:count])[0] * noise.bound_factors(count)[0] <= 1.0:
            passed += 1
    assert 0.10 < passed / trials < 0.20
    single = sum(noise.spread(rng.standard_normal(10))[0] * noise.bound_factors(10)[0] <= 1.0 for _ in range(trials))
    assert single / trials == pytest.approx(0.05, abs=0.015)


def test_parse_reads_checks_the_count_against_the_rule():
    looks = (5, 8)
    lines = [f"read_{index}_a = {value:.6e}" for index, value in enumerate([1e-9, -1e-9, 2e-9, -2e-9, 0.0], 1)]
    output = "\n".join(lines + ["noise_done = 1"])
    assert len(noise.parse_reads(output, looks, limit_a=1e-6)) == 5
    # a spread of 1.6 nA is undecided at five reads against 2 nA, so the deck must not stop there
    with pytest.raises(NoiseError, match="stopped after 5"):
        noise.parse_reads(output, looks, limit_a=2e-9)
    with pytest.raises(NoiseError, match="did not finish"):
        noise.parse_reads("\n".join(lines), looks, limit_a=1e-6)
    with pytest.raises(NoiseError, match="unreadable"):
        noise.parse_reads(output.replace("read_3_a = 2.000000e-09", "read_3_a = x2"), looks, limit_a=1e-6)
    with pytest.raises(NoiseError, match="gap"):
        noise.parse_reads(output.replace("read_3_a", "read_9_a"), looks, limit_a=1e-6)


def test_larger_level_is_judged_in_both_orders():
    low = {"input_uv": 120.0, "mean_na": 1.0, "reads": 5}
    high = {"input_uv": 250.0, "mean_na": -3.0, "reads": 8}
    assert noise.larger([low, high]) is high
    assert noise.larger([high, low]) is high
    with pytest.raises(NoiseError):
        noise.larger([])


def test_fit_recovers_white_level_flicker_and_exponent():
    frequency = np.logspace(2, 9, 141)
    power = 4e-24 + 2e-19 * frequency ** -0.8
    white, flicker, alpha, worst = noise.fit(frequency, power, (1e3, 3e6))
    assert white == pytest.approx(4e-24, rel=1e-3)
    assert flicker == pytest.approx(2e-19, rel=1e-3)
    assert alpha == pytest.approx(0.8, abs=1e-3)
    assert worst < 1e-3
    with pytest.raises(NoiseError):
        noise.fit(frequency, -power, (1e3, 3e6))
    with pytest.raises(NoiseError):
        noise.fit(frequency, power, (1e3, 1.1e3))


def test_sized_source_gives_the_target_variance_through_its_path():
    frequency = np.logspace(2, 9, 141)
    power = 4e-24 + 2e-19 * frequency ** -0.8
    path = 1 / (1 + (frequency / 1e6) ** 2)
    nt = 2.0 ** -22
    target = noise.above(frequency, power * path, 1e3)
    source = noise.sized(frequency, power * path, path, (1e3, 3e6), target, nt, 1e3)
    drawn = noise.drawn_spectrum(source.na, source.namp, source.alpha, nt, frequency)
    assert noise.above(frequency, drawn * path, 1e3) == pytest.approx(target, rel=1e-9)
    # the white level is raised over 2 na^2 nt = W, since the joined samples lose power in the filter's band
    assert source.boost > 1
    with pytest.raises(NoiseError, match="1/f part alone"):
        noise.sized(frequency, power * path, path, (1e3, 3e6), target * 1e-3, nt, 1e3)


def test_integrate_on_a_log_grid():
    frequency = np.logspace(0, 8, 161)
    # a first-order low-pass of 1 MHz has a noise bandwidth of pi / 2 MHz
    value = noise.integrate(frequency, 1 / (1 + (frequency / 1e6) ** 2))
    assert value == pytest.approx(math.pi / 2 * 1e6, rel=0.01)
    with pytest.raises(NoiseError):
        noise.integrate(frequency[::-1], frequency)


def test_detrend_weight_against_a_monte_carlo_of_white_noise_and_of_a_slow_tone():
    count, spacing = 200, 1e-6
    frequency = np.linspace(1e3, 5e5, 400)
    # white noise: every frequency keeps its share on average, since the estimate divides by n - 2
    assert np.mean(noise.detrend_weight(frequency, count, spacing)) == pytest.approx(1.0, abs=0.02)
    # a tone far slower than the record is almost all taken by the line
    assert noise.detrend_weight(np.array([100.0]), count, spacing)[0] < 0.01
    rng = np.random.default_rng(RNG_SEED)
    variances = [noise.detrended_variance(rng.standard_normal(count)) for _ in range(400)]
    assert np.mean(variances) == pytest.approx(1.0, abs=0.03)


def test_detrended_variance_removes_a_drift():
    rng = np.random.default_rng(RNG_SEED)
    index = np.arange(1000)
    values = 1e-3 * index + 2.0 * rng.standard_normal(1000)
    assert noise.detrended_variance(values) == pytest.approx(4.0, rel=0.1)
    with pytest.raises(NoiseError):
        noise.detrended_variance([1.0, 2.0])


def test_g1_check_passes_white_held_values_and_fails_a_random_walk():
    # held g1 of 300 reads: independent samples of 100 uV pass against a flat 100 uV expectation; a g1 that
    # integrates its source in hold walks away from read to read and fails the 20 % row
    count, spacing = 300, 2.3e-6
    reads = np.arange(count) * spacing + 1e-6
    time = np.linspace(0, reads[-1] + 1e-6, 20 * count)
    frequency = np.logspace(2, 9, 141)
    band = 1 / (2 * spacing) * 200
    spectrum = np.where(frequency < band, (100e-6) ** 2 / band, 0.0)
    rng = np.random.default_rng(RNG_SEED)
    held = 0.5 + 100e-6 * rng.standard_normal(count)
    trace = np.interp(time, reads, held)
    floor = 1.380649e-23 * 300 / 2e-12
    measured, expected, _ = noise.g1_check(time, trace, reads, spacing, frequency, spectrum, floor)
    assert noise.agreement(measured, expected) < 20
    walk = 0.5 + np.cumsum(100e-6 * rng.standard_normal(count))
    measured, expected, _ = noise.g1_check(time, np.interp(time, reads, walk), reads, spacing, frequency,
                                           spectrum, floor)
    assert noise.agreement(measured, expected) > 20


def test_g1_check_takes_kt_over_c_as_its_floor_and_needs_its_reads():
    count, spacing = 50, 2.3e-6
    reads = np.arange(count) * spacing + 1e-6
    time = np.linspace(0, reads[-1] + 1e-6, 1000)
    frequency = np.logspace(2, 9, 141)
    floor = 2e-9
    _, expected, _ = noise.g1_check(time, np.full_like(time, 0.5), reads, spacing, frequency,
                                    np.zeros_like(frequency), floor)
    assert expected == floor
    with pytest.raises(NoiseError):
        noise.g1_check(time[:100], np.full(100, 0.5), reads, spacing, frequency, np.zeros_like(frequency), floor)


def test_static_check_on_a_record_of_known_spectrum():
    rng = np.random.default_rng(RNG_SEED)
    step, count = 20e-9, 20000
    time = np.arange(count) * step
    # white samples every 20 ns of 4 nA rms, a drift of 50 nA across the record, and a mean of 10 nA
    current = 10e-9 + 50e-9 * time / time[-1] + 4e-9 * rng.standard_normal(count)
    frequency = np.logspace(2, np.log10(1 / (2 * step)), 200)
    spectrum = np.full_like(frequency, (4e-9) ** 2 * 2 * step)
    measured, expected = noise.static_check(time, current, 0.0, time[-1], frequency, spectrum)
    assert math.sqrt(measured / expected) == pytest.approx(1.0, abs=0.03)
    with pytest.raises(NoiseError):
        noise.static_check(time, current, 1.0, 2.0, frequency, spectrum)


def test_agreement_needs_a_positive_expectation():
    assert noise.agreement(1.2, 1.0) == pytest.approx(20.0)
    assert noise.agreement(0.8, 1.0) == pytest.approx(20.0)
    with pytest.raises(NoiseError):
        noise.agreement(1.0, 0.0)


def write_raw(path, names, rows, binary=True):
    header = ["Title: stand-in", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        blob = ("\n".join(header + ["Binary:"]) + "\n").encode()
        blob += b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
        path.write_bytes(blob)
    else:
        lines = header + ["Values:"]
        for index, row in enumerate(rows):
            lines.append(f" {index}\t{row[0]:.9e}")
            lines += [f"\t{value:.9e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")


DEVICES = ["onoise.m.xh.xpair.xmb1.msky130_fd_pr__pfet_01v8", "onoise.m.xh.xcopier.xgrgc.xt1.msky130_fd_pr__nfet_01v8"]


def stand_in_rows(scale=1.0):
    rows = []
    for frequency in (1e3, 1e4, 1e5, 1e6):
        mg, t1 = 3e-8 / math.sqrt(frequency / 1e3), 4e-8
        total = math.sqrt(mg ** 2 + t1 ** 2) * scale
        rows.append([frequency, 1e-12, total, mg, mg * 0.5, t1])
    return rows


NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum", DEVICES[0], DEVICES[0] + ".id", DEVICES[1]]


@pytest.mark.parametrize("binary", [True, False])
def test_contributions_by_device_from_a_raw_file(tmp_path, binary):
    path = tmp_path / "hold.raw"
    write_raw(path, NAMES, stand_in_rows(), binary)
    frequency, found, total = noise.contributions(*noise.read_raw(path), "xh")
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    assert set(found) == {"Mg", "T1"}
    assert found["T1"] == pytest.approx(np.full(4, 16e-16))
    assert np.allclose(found["Mg"] + found["T1"], total)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(NoiseError, match="no raw file"):
        noise.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "cut.raw"
    write_raw(path, NAMES, stand_in_rows())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(NoiseError, match="values"):
        noise.read_raw(path)
    path.write_text("ngspice stopped before it wrote a plot\n")
    with pytest.raises(NoiseError, match="not an ngspice raw file"):
        noise.read_raw(path)
    # contributions that do not add up to the output spectrum
    write_raw(path, NAMES, stand_in_rows(scale=1.5))
    with pytest.raises(NoiseError, match="add up"):
        noise.contributions(*noise.read_raw(path), "xh")
    # an output without its spectrum
    write_raw(path, [name for name in NAMES if name != "onoise_spectrum"],
              [row[:2] + row[3:] for row in stand_in_rows()])
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        noise.contributions(*noise.read_raw(path), "xh")
    # a device of a part the breakdown does not know
    names = NAMES[:5] + ["onoise.m.xh.xnew.msky130_fd_pr__nfet_01v8"]
    write_raw(path, names, stand_in_rows())
    with pytest.raises(NoiseError, match="no label"):
        noise.contributions(*noise.read_raw(path), "xh")
    # a transfer whose input never reaches the output
    rows = [row[:1] + [0.0] + row[2:] for row in stand_in_rows()]
    write_raw(path, NAMES, rows)
    with pytest.raises(NoiseError, match="not positive"):
        noise.transfer(*noise.read_raw(path))


def test_labels_of_the_channel_devices():
    assert noise.label("xpair.xma3") == "Mrep"
    assert noise.label("xpair.xmb2") == "Mg"
    assert noise.label("xcopier.xgrgc.xt1") == "T1"
    assert noise.label("xcopier.xgrgc.xvb") == "V_M"
    assert noise.label("xcopier.xgrgc.xga1") == "gain stage"
    assert noise.label("xcopier.xswitch.xms") == "sample switch"
    assert noise.label("xcopier.xcs1.r1") == "Cs"
    with pytest.raises(NoiseError):
        noise.label("xsomething")


def test_not_run_by_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main(["--kit", "sky130"]) == 1


def test_unknown_kit_stops(capsys):
    with pytest.raises(SystemExit):
        noise.main(["--kit", "nokit"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_trnoise_levels_against_an_ngspice_run(tmp_path):
    """The white and 1/f levels that the sizing assumes, against a transient of ngspice through a 1 MHz filter.

    A current trnoise(na nt alpha namp) into 10 kohm and 15.9 pF: the variance of the filtered voltage over a
    long record, about its line, against the integral of drawn_spectrum through the same filter.
    """
    nt = 2.0 ** -22
    na, namp, alpha = 1e-9, 2e-9, 0.8
    stop = 2e-3
    deck = tmp_path / "trnoise.sp"
    deck.write_text(f"""* trnoise levels
i1 0 a dc 0 trnoise({na} {nt:.17g} {alpha} {namp})
r1 a 0 10k
c1 a 0 15.9p
.control
set noaskquit
tran 20n {stop} 0 2u
linearize v(a)
wrdata record.txt v(a)
quit
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=300,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    time, voltage = noise.read_record(tmp_path / "record.txt")
    measured = noise.detrended_variance(voltage)
    frequency = np.logspace(1, 9, 321)
    path = (10e3) ** 2 / (1 + (2 * math.pi * frequency * 10e3 * 15.9e-12) ** 2)
    weight = noise.detrend_weight(frequency, 2000, stop / 2000)
    expected = noise.integrate(frequency, noise.drawn_spectrum(na, namp, alpha, nt, frequency) * path * weight)
    # the flat white level through the filter, as a hand value: 2 na^2 nt R^2 over the noise bandwidth pi/2 fc
    corner = 1 / (2 * math.pi * 10e3 * 15.9e-12)
    flat = noise.integrate(frequency, 2 * na ** 2 * nt * path)
    assert flat == pytest.approx(2 * na ** 2 * nt * (10e3) ** 2 * math.pi / 2 * corner, rel=0.02)
    assert measured == pytest.approx(expected, rel=0.15)


EXTRACTED = {
    "x0": "read gate", "x1": "rail dummies", "x2": "reset gate", "x5": "T1", "x11": "V_M", "x12": "gain stage",
    "x16": "Mg", "x17": "Mrep", "x22": "V_M", "x24": "sample switch", "x40": "cascode bias", "x43": "Cs",
    "x60": "gain stage", "x61": "reset gate", "x62": "Mgc", "x65": "gain stage", "x70": "T2", "x7": "cascode bias",
}


def test_extracted_devices_take_their_labels_from_their_nets():
    g1, devices = noise.channel_netlist("tests/cases/noise/extracted_channel.spice")
    assert g1 == "xcopier_g1"
    assert devices == EXTRACTED
    assert noise.label("x62", devices) == "Mgc"
    assert noise.label("xpair.xmb2", devices) == "Mg"


def test_schematic_netlist_keeps_the_hierarchy():
    assert noise.channel_netlist("tests/cases/noise/schematic_channel.spice") == ("xcopier.g1", {})


@pytest.mark.parametrize("case, cell", [("unknown_device.spice", "channel"), ("missing.spice", "channel"),
                                        ("extracted_channel.spice", "nokit")])
def test_an_unlabelled_device_or_a_missing_netlist_fails(case, cell):
    with pytest.raises(noise.NoiseError):
        noise.channel_netlist(f"tests/cases/noise/{case}", cell)


def test_every_extracted_label_is_in_one_source_group():
    for name in set(EXTRACTED.values()):
        assert (name in noise.TRANSCONDUCTOR) != (name in noise.COPIER), name


@pytest.mark.parametrize("current", [1e-6, 10e-6])
def test_gain_deck_stores_the_level_it_is_asked_for(kit, monkeypatch, tmp_path, current):
    decks = []

    def capture(kit, text, folder, name):
        decks.append(text)
        return "gain_us = 50\n"

    monkeypatch.setattr(noise, "run_deck", capture)
    assert noise.gain(kit, current, tmp_path, "header.spice", "netlist.spice") == 50
    levels = [line for line in decks[0].splitlines() if line.startswith("isetdut ")]
    assert levels == [f"isetdut isetdut 0 dc {current:g}"]

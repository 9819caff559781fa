import tomllib
from pathlib import Path

from .cells import mirror
from .cells.base import POLARITIES
from .cells.switch import SAMPLE, switch
from .netlist import environment

# bench templates sit beside the package, so a patched copy of the project renders its own
BENCHES = Path(__file__).resolve().parent.parent / "benches"
LIMITS = Path(__file__).resolve().parent.parent / "signoff"
CHANNEL = ("memory", "compliance", "supply", "gain", "settle")
# the gain at the low end of the stored range, from the gain bench's template with its own level and timing
LOW_GAIN = "gain_low"
TEMPLATES = {LOW_GAIN: "gain"}


def locked_limit(kit, row, bound="max"):
    """A limit of the locked specification, so that no bench types it a second time."""
    path = LIMITS / f"{kit.name}.limits.toml"
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for entry in rows:
        if entry.get("name") == row and bound in entry:
            return entry[bound]
    raise KeyError(f"{path}: no {bound} for row {row}")


def copier_timing(values):
    return {key: f"{value:g}" for key, value in values["timing"].items()}


def context(kit, bench):
    if bench == "switch":
        cell = kit.cell(SAMPLE)
        low, high = cell["copy_range"]
        points = [low + (high - low) * step / 4 for step in range(5)]
        return {
            "kit": kit,
            "copy_low": f"{low:g}",
            "copy_high": f"{high:g}",
            "copy_points": [f"{point:.4g}" for point in points],
            "hold_cap": "2p",
            "edge_start": "100n",
            "edge_end": "102n",
            "before": "95n",
            "stop": "200n",
        }
    if bench == "tgate":
        # fine steps of vdd / 400, because the peak where both devices are weak is narrow at -40 C
        return {"kit": kit, "cell": switch(kit, "tgate").name, "steps": 400}
    if bench == "mirror":
        return mirror_context(kit)
    if bench == "grgc":
        values = kit.data["benches"]["grgc"]
        return {
            "kit": kit,
            "hold_cap": "2p",
            "ibias": f"{values['ibias']:g}",
            "high": f"{values['currents'][0]:g}",
            "levels": [{"name": f"i{current * 1e6:g}u", "current": f"{current:g}", "negative": f"{-current:g}"} for current in values["currents"]],
            "g1_start": f"{values['g1_sweep'][0]:g}",
            "g1_stop": f"{values['g1_sweep'][1]:g}",
            "within": "0.01",
            "steps": 16,
            # spot noise at 1 MHz and 10 kHz, grid points of a run from 1 kHz
            "noise_points": 20,
            "white_index": 60,
            "flicker_index": 20,
        }
    if bench in ("copier_memory", "copier_compliance", "copier_settle"):
        values = kit.data["benches"]["copier"]
        kind = bench.removeprefix("copier_")
        common = {"kit": kit, "ibias": f"{values['ibias']:g}", **copier_timing(values[kind])}
        if kind == "memory":
            return {**common, "currents": [f"{current:g}" for current in values["currents"]],
                    "levels": [{"name": f"i{current * 1e6:g}u", "current": f"{current:g}"}
                               for current in values["currents"]],
                    "hold": "100 us", "limit": f"{locked_limit(kit, 'memory_error'):g}"}
        if kind == "compliance":
            window = values["window"]
            return {**common, "current": f"{values['currents'][-1]:g}", "window": f"{window:g}",
                    "window_na": f"{window * 1e9:g}"}
        low, high = values["currents"][0], values["currents"][-1]
        nudge = values["nudge"]
        return {**common, "low": f"{low:g}", "high": f"{high:g}", "nudge_na": f"{nudge * 1e9:g}",
                "copies": [{"name": "step", "current": f"{high:g}"},
                           {"name": "nudge", "current": f"{high + nudge:g}"}]}
    if bench in CHANNEL or bench == LOW_GAIN:
        return channel_context(kit, bench)
    raise KeyError(f"no bench context for {bench}")


def pwl(points):
    return " ".join(f"{time:.9g} {level}" for time, level in points)


def channel_clocks(phases, starts):
    """PWL levels of rst, cp and rd for reads that start at the given times, each with its complement.

    A read is the reset with the copy loop closed, the copy on after rst falls, a gap, and the hold with
    rd high until the gap before the next read, whose rst and cp then rise together.
    """
    edge, gap = phases["edge"], phases["hold_start"] - phases["copy_end"] - phases["edge"]
    high, low = "{vdd}", "0"
    rst, cp, rd = [(0, high)], [(0, high)], [(0, low)]
    for index, start in enumerate(starts):
        if index:
            rd += [(start - gap - edge, high), (start - gap, low)]
            rst += [(start, low), (start + edge, high)]
            cp += [(start, low), (start + edge, high)]
        rst += [(start + phases["reset_end"], high), (start + phases["reset_end"] + edge, low)]
        cp += [(start + phases["copy_end"], high), (start + phases["copy_end"] + edge, low)]
        rd += [(start + phases["hold_start"], low), (start + phases["hold_start"] + edge, high)]
    flip = {high: low, low: high}
    clocks = {}
    for name, points in (("rst", rst), ("cp", cp), ("rd", rd)):
        clocks[name] = pwl(points)
        clocks[f"{name}b"] = pwl([(time, flip[level]) for time, level in points])
    return clocks


def channel_context(kit, bench):
    values = kit.data["benches"]["channel"]
    phases = values["phases"]
    timing = {key: f"{value:g}" for key, value in values[bench].items()}
    starts = [0.0, values["settle"]["second"]] if bench == "settle" else [0.0]
    common = {"kit": kit, "ibias": f"{values['ibias']:g}", "photodiode": f"{values['photodiode']:g}",
              "clocks": channel_clocks(phases, starts), "hold_start": f"{phases['hold_start']:g}",
              "full_scale": f"{values['full_scale']:g}", "window": f"{values['window']:g}",
              "window_na": f"{values['window'] * 1e9:g}", **timing}
    signal = {f"signal_{key}": f"{value:g}" for key, value in values["signal"].items()}
    edge = phases["edge"]
    signal["signal_window"] = [f"{time:.6g}" for time in (values["signal"]["start"], values["signal"]["start"] + edge,
                                                         values["signal"]["stop"], values["signal"]["stop"] + edge)]
    read_filter = {"filter_r": f"{values['filter']['r']:g}", "filter_c": f"{values['filter']['c']:g}"}
    if bench == "memory":
        return {**common, **read_filter,
                "levels": [{"name": f"i{current * 1e6:g}u", "current": f"{current:g}"} for current in values["currents"]],
                "limit": f"{locked_limit(kit, 'memory_error'):g}"}
    if bench == "compliance":
        return {**common, **signal, "limit": f"{locked_limit(kit, 'compliance'):g}"}
    if bench == "supply":
        return {**common, **signal}
    if bench in ("gain", LOW_GAIN):
        gain = values[bench]
        common.setdefault("stored", common["full_scale"])
        common["start_edge"] = f"{gain['start'] + phases['edge']:g}"
        common["stop_edge"] = f"{gain['stop'] + phases['edge']:g}"
        current = values["photodiode"] * gain["drop"] / (gain["stop"] - gain["start"])
        return {**common, **read_filter, "photocurrent": f"{current:.6g}", "drop_mv": f"{gain['drop'] * 1e3:g}"}
    if bench == "settle":
        low, high = values["currents"][0], values["currents"][-1]
        nudge = values["settle"]["nudge"]
        return {**common, "low": f"{low:g}", "high": f"{high:g}", "nudge_na": f"{nudge * 1e9:g}",
                "copies": [{"name": "step", "current": f"{high:g}"}, {"name": "nudge", "current": f"{high + nudge:g}"}]}
    raise KeyError(f"no bench context for {bench}")


def mirror_defaults(kit):
    """The eight default mirrors in the order of the bench."""
    return [mirror.mirror(kit, family, style, kind)
            for family in mirror.FAMILIES for style in mirror.STYLES for kind in POLARITIES]


def mirror_context(kit, candidates=()):
    """The default mirrors, then any other mirror cells given as (cell, suffix) under their keys with the suffix."""
    values = kit.data["benches"]["mirror"]
    high, low = values["currents"]
    cells = [mirror_entry(values, cell) for cell in mirror_defaults(kit)]
    cells += [mirror_entry(values, cell, suffix) for cell, suffix in candidates]
    return {"kit": kit, "cells": cells, "high": f"{high:g}", "low": f"{low:g}"}


def mirror_entry(values, cell, suffix=""):
    family, style, kind = (cell.params[key] for key in ("family", "style", "polarity"))
    polarity = 1 if kind == "n" else -1
    cascode = family == "cascode"
    return {
        "name": cell.name,
        "key": f"{family}_{style}_{kind}{suffix}",
        "kind": kind,
        "rail": POLARITIES[kind][1],
        "cascode": cascode,
        "out": f"{polarity * values['out'][f'{family}_{kind}']:g}",
        "vcas": [f"{polarity * value:g}" for value in values["vcas"][kind]] if cascode else None,
        "sign": -polarity,
    }


def render(kit, bench, values=None):
    """The bench's deck, from its own context unless values gives another."""
    template = TEMPLATES.get(bench, bench)
    return environment(BENCHES).get_template(f"{template}.sp.j2").render(**(values or context(kit, bench)))


def write(kit, bench, path, values=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(kit, bench, values))
    return path

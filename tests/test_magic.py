from pathlib import Path

import pytest

from centroidcells.layout.geometry import Rect, annulus, bounding, merge_touching
from centroidcells.layout.magic import MagicError, Script, device_from_mag, read_mag, run_magic

CASES = Path(__file__).parent / "cases"


def test_touching_groups_in_both_orders():
    a, b, c = Rect(0, 0, 1, 1), Rect(1, 0, 2, 1), Rect(3, 0, 4, 1)
    for rects in ([a, b, c], [c, b, a]):
        groups = sorted(merge_touching(rects), key=lambda r: r.x1)
        assert groups == [Rect(0, 0, 2, 1), Rect(3, 0, 4, 1)]


def test_annulus_frames_the_inner_box():
    pieces = annulus(Rect(0, 0, 2, 1), 0.5)
    assert bounding(pieces) == Rect(-0.5, -0.5, 2.5, 1.5)
    assert not any(piece.overlaps(Rect(0, 0, 2, 1)) for piece in pieces)


def test_inverted_rect_raises():
    with pytest.raises(ValueError):
        Rect(1, 0, 0, 1)


def test_device_terminals_from_mag(tmp_path, kit):
    path = CASES / "nfet_top_pad.mag"
    kit.layers["metal1_types"] = ["metal1", "viali"]
    device = device_from_mag(path, kit, "dev")
    assert len(device.gates) == 1
    assert device.gates[0].cy == pytest.approx(0.775)
    assert [round(t.cx, 3) for t in device.terminals] == [-0.22, 0.22]
    assert device.bbox == Rect(-0.365, -0.5, 0.365, 0.89)


def test_garbled_mag_raises(tmp_path):
    path = tmp_path / "bad.mag"
    path.write_text("magic\n<< metal1 >>\nrect 1 2 3\n")
    with pytest.raises(MagicError, match="unreadable rect"):
        read_mag(path, 0.005)


def test_empty_mag_raises(tmp_path):
    path = tmp_path / "empty.mag"
    path.write_text("magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(MagicError, match="no paint"):
        read_mag(path, 0.005)


def test_missing_mag_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_mag(tmp_path / "none.mag", 0.005)


def test_bad_layer_fails_the_run(kit, tmp_path, needs_magic):
    script = Script(kit)
    script.start("broken")
    script.paint("nolayer", Rect(0, 0, 1, 1))
    with pytest.raises(MagicError, match="magic failed"):
        run_magic(kit, script.text(), tmp_path, "broken")


def test_tcl_error_fails_the_run(kit, tmp_path, needs_magic):
    with pytest.raises(MagicError, match="magic stopped"):
        run_magic(kit, "load broken -silent\nnosuchproc 1 2\n", tmp_path, "broken")


def test_clean_run_passes(kit, tmp_path, needs_magic):
    script = Script(kit)
    script.start("plain")
    script.paint(kit.layers["metal1"], Rect(0, 0, 1, 1))
    run_magic(kit, script.text(), tmp_path, "plain")


def test_magscale_sets_the_unit(tmp_path):
    body = "<< metal1 >>\nrect 0 0 100 50\n<< end >>\n"
    half = tmp_path / "half.mag"
    half.write_text("magic\ntech sky130A\nmagscale 1 2\n" + body)
    whole = tmp_path / "whole.mag"
    whole.write_text("magic\ntech ihp-sg13g2\n" + body)
    assert read_mag(half, 0.005)["metal1"] == [Rect(0, 0, 0.5, 0.25)]
    assert read_mag(whole, 0.005)["metal1"] == [Rect(0, 0, 1.0, 0.5)]


def test_garbled_magscale_raises(tmp_path):
    path = tmp_path / "bad.mag"
    path.write_text("magic\nmagscale 1 0\n<< metal1 >>\nrect 0 0 1 1\n")
    with pytest.raises(MagicError, match="magscale"):
        read_mag(path, 0.005)

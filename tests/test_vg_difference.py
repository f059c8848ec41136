"""vg difference tests"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "review"))
import vg_difference  # noqa: E402


def write_side(spec, corner, side, sample, vci, drop, offset):
    folder = spec / "vg_match" / f"{corner}_side_{side}.0_sample_{sample}"
    folder.mkdir(parents=True)
    lines = [f"vci_v = {vci}", f"drop_mv = {drop}", f"ota_offset_uv = {offset}"]
    (folder / "run.log").write_text("ngspice output\n" + "\n".join(lines) + "\n")


def run(spec, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["vg_difference.py", str(spec)])
    status = vg_difference.main()
    return status, capsys.readouterr().out


def test_both_sides_give_the_difference(tmp_path, capsys, monkeypatch):
    write_side(tmp_path, "tt", 1, 1, 0.30, 28.2, 100.0)
    write_side(tmp_path, "tt", 0, 1, 0.30, 28.0, -50.0)
    status, out = run(tmp_path, capsys, monkeypatch)
    assert status == 0
    assert "tt worst: total_mv = 0.3000 (vg_diff_mv = 0.2000) in tt_sample_1" in out


def test_false_operating_point_stays_listed(tmp_path, capsys, monkeypatch):
    # the side with VCI below ground read a total of -640 mV before the check
    write_side(tmp_path, "tt", 1, 1, 0.30, 28.2, 100.0)
    write_side(tmp_path, "tt", 0, 1, 0.30, 28.0, -50.0)
    write_side(tmp_path, "tt", 1, 3, -0.539, -100.1, -513106.0)
    write_side(tmp_path, "tt", 0, 3, 0.30, 27.6, -100.0)
    status, out = run(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert "tt_side_1.0_sample_3: false operating point, VCI at -0.539 V" in out
    assert "tt_sample_3: a side gave no value" in out
    assert "in tt_sample_1" in out


def test_missing_side_stays_listed(tmp_path, capsys, monkeypatch):
    write_side(tmp_path, "cold", 1, 2, 0.29, 16.0, 10.0)
    (tmp_path / "vg_match" / "cold_side_0.0_sample_2").mkdir()
    (tmp_path / "vg_match" / "cold_side_0.0_sample_2" / "run.log").write_text("drop_mv = \n")
    status, out = run(tmp_path, capsys, monkeypatch)
    assert status == 1
    assert "cold_sample_2: a side gave no value" in out
    assert "no complete sample" in out

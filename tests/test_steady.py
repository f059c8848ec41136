"""Steady-state replay tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "review"))
import steady  # noqa: E402


def runs(tmp_path, offsets, corner="tt"):
    for sample, value in offsets.items():
        folder = tmp_path / f"{corner}_sample_{sample}"
        folder.mkdir()
        (folder / "post.log").write_text(f"ngspice output\noutput_mean_mv = 1.0\noffset_uv = {value}\n")
    return str(tmp_path)


def test_worst_three_in_both_orders(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = runs(tmp_path / "a", {1: 3.0, 2: 12.1, 3: 2.9, 4: 9.3, 5: 11.0})
    second = runs(tmp_path / "b", {1: 11.0, 2: 9.3, 3: 2.9, 4: 12.1, 5: 3.0})
    assert steady.worst(steady.samples(first, "tt"), 3) == [2, 5, 4]
    assert steady.worst(steady.samples(second, "tt"), 3) == [4, 1, 2]


def test_samples_of_another_corner_are_left_out(tmp_path):
    runs(tmp_path, {1: 5.0})
    runs(tmp_path, {1: 50.0, 2: 7.0}, corner="slow")
    assert steady.samples(str(tmp_path), "tt") == {1: 5.0}


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "post.log").write_text("ngspice stopped\n")
    with pytest.raises(steady.SteadyError):
        steady.samples(str(tmp_path), "tt")


def test_garbled_figure_fails(tmp_path):
    runs(tmp_path, {1: "lots"})
    with pytest.raises(steady.SteadyError):
        steady.samples(str(tmp_path), "tt")


def test_no_sample_fails(tmp_path):
    with pytest.raises(steady.SteadyError):
        steady.samples(str(tmp_path), "tt")


def test_too_many_picked_fails():
    with pytest.raises(steady.SteadyError):
        steady.worst({1: 3.0, 2: 4.0}, 3)


def test_lengthen_sets_the_stop_time():
    deck = "title\n.control\ntran 1u 9.8m 0 1u\nwrdata wave.dat v(out)\n.endc\n"
    assert "tran 1u 0.045 0 1u\n" in steady.lengthen(deck, 45e-3)


def test_lengthen_refuses_two_tran_lines():
    with pytest.raises(steady.SteadyError):
        steady.lengthen("tran 1u 1m 0 1u\ntran 1u 2m 0 1u\n", 45e-3)

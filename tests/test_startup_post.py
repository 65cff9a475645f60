import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import netlist  # noqa: E402
import startup_post  # noqa: E402
import stress  # noqa: E402
from test_stress import write_raw  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T_STOP = 10e-6


def deck(tmp_path, stop="10u"):
    path = tmp_path / "run.sp"
    path.write_text(f"startup case\n.include {os.path.join(CASES, 'stress_cells.spice')}\n"
                    f"xdut out vdd in top\n.tran 2n {stop} 0 0.5n\n.end\n")
    return path


def devices(tmp_path):
    return list(netlist.devices(deck(tmp_path), stress.HV_MODELS))


def start(t_end=T_STOP, release=2e-6, points=1001):
    """Reset rises through 1.2 V at the release time, outputs sit at their nominal levels."""
    time = np.linspace(0, t_end, points)
    rstn = np.clip((time - release) / 1e-6 * 1.2 + 1.2, 0, 2.5)
    return {
        "time": time,
        "vo1": np.full(points, 1.2),
        "vo2": np.full(points, 2.5),
        "xdut.rstn_h": rstn,
        "out": np.full(points, 1.2),
        "xdut.mid": np.full(points, 0.6),
        "vdd": np.full(points, 2.5),
        "xdut.g": np.full(points, 1.0),
    }


def at(vectors, t):
    return int(np.argmin(np.abs(vectors["time"] - t)))


def test_known_answer(tmp_path):
    vectors = start()
    vectors["vo1"][at(vectors, 5e-6)] = 1.25
    vectors["vo2"][at(vectors, 7e-6)] = 2.6
    vectors["xdut.g"][at(vectors, 8e-6)] = -0.5
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["release_us"] == pytest.approx(2.0)
    assert figures["cycles_after_release"] == pytest.approx(8e-6 * 6.78e6)
    assert figures["vo1_max"] == pytest.approx(1.25)
    assert figures["vo2_max"] == pytest.approx(2.6)
    assert figures["stress_v"] == pytest.approx(3.0)
    assert figures["stress_device"] == "xdut.xc.xm2"
    assert outcome == "pass" and reasons == []


def test_release_interpolated_between_samples():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    rstn = np.array([0.0, 0.6, 1.8, 2.4])
    assert startup_post.release_time(time, rstn) == pytest.approx(1.5e-6)
    assert startup_post.release_time(time, rstn * 0.4) is None


def test_falling_reset_is_not_a_release():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(startup_post.JudgeError):
        startup_post.release_time(time, np.linspace(2.5, 0, 11))


def test_output_peaks_before_release_do_not_count(tmp_path):
    vectors = start()
    vectors["vo1"][at(vectors, 1e-6)] = 1.4
    vectors["vo2"][at(vectors, 1.5e-6)] = 2.9
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["vo1_max"] == pytest.approx(1.2)
    assert figures["vo2_max"] == pytest.approx(2.5)
    assert outcome == "pass"


def test_stress_before_release_counts(tmp_path):
    vectors = start()
    vectors["vdd"][at(vectors, 1e-6)] = 4.0
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["stress_v"] == pytest.approx(3.4)
    assert figures["stress_before_release_v"] == pytest.approx(3.4)
    assert figures["stress_device"] == "xdut.xb.xm1"
    assert outcome == "fail"
    assert any("3.4000 V on xdut.xb.xm1" in reason for reason in reasons)


@pytest.mark.parametrize("first, second, before", [(3.8, 3.95, 3.2), (3.95, 3.8, 3.35)])
def test_worst_stress_across_release_in_either_order(tmp_path, first, second, before):
    vectors = start()
    vectors["vdd"][at(vectors, 1e-6)] = first
    vectors["vdd"][at(vectors, 5e-6)] = second
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["stress_v"] == pytest.approx(3.35)
    assert figures["stress_before_release_v"] == pytest.approx(before)
    assert outcome == "fail"


def test_stress_judged_without_release(tmp_path):
    vectors = start(release=20e-6)
    vectors["xdut.g"][at(vectors, 3e-6)] = -1.0
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["release_us"] is None
    assert figures["stress_v"] == pytest.approx(3.5)
    assert outcome == "fail"
    assert any("against 3.3 V" in reason for reason in reasons)


def test_stress_fails_a_run_stopped_before_release(tmp_path):
    vectors = start(t_end=1.5e-6, release=2e-6, points=151)
    vectors["vdd"][at(vectors, 1e-6)] = 4.0
    assert startup_post.judge(vectors, devices(tmp_path), T_STOP)[1] == "fail"


def test_stress_at_the_first_sample_counts(tmp_path):
    vectors = start()
    vectors["vdd"][0] = 4.0
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["stress_v"] == pytest.approx(3.4)
    assert outcome == "fail"


def test_negative_swing_is_not_a_peak(tmp_path):
    vectors = start()
    vectors["vo1"][at(vectors, 5e-6)] = -1.5
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["vo1_max"] == pytest.approx(1.2)
    assert outcome == "pass"


@pytest.mark.parametrize("first, second", [(1.24, 1.27), (1.27, 1.24)])
def test_highest_vo1_in_either_order(tmp_path, first, second):
    vectors = start()
    vectors["vo1"][at(vectors, 4e-6)] = first
    vectors["vo1"][at(vectors, 8e-6)] = second
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["vo1_max"] == pytest.approx(1.27)
    assert outcome == "fail"
    assert any("VO1" in reason for reason in reasons)


@pytest.mark.parametrize("first, second", [(2.6, 2.65), (2.65, 2.6)])
def test_highest_vo2_in_either_order(tmp_path, first, second):
    vectors = start()
    vectors["vo2"][at(vectors, 4e-6)] = first
    vectors["vo2"][at(vectors, 8e-6)] = second
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["vo2_max"] == pytest.approx(2.65)
    assert outcome == "fail"
    assert any("VO2" in reason for reason in reasons) and not any("VO1" in reason for reason in reasons)


def test_limits_are_inclusive(tmp_path):
    vectors = start()
    vectors["vo1"][at(vectors, 4e-6)] = 1.26
    vectors["vo2"][at(vectors, 5e-6)] = 2.625
    assert startup_post.judge(vectors, devices(tmp_path), T_STOP)[1] == "pass"


def test_stress_over_limit_fails(tmp_path):
    vectors = start()
    vectors["vdd"][at(vectors, 6e-6)] = 4.0
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["stress_v"] == pytest.approx(3.4)
    assert outcome == "fail"


def test_early_stop_is_incomplete(tmp_path):
    vectors = start(t_end=6e-6, points=601)
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["run_end_us"] == pytest.approx(6.0)
    assert outcome == "incomplete"
    assert any("6.000 us of 10.000 us" in reason for reason in reasons)


def test_early_stop_over_limit_still_fails(tmp_path):
    vectors = start(t_end=6e-6, points=601)
    vectors["vo1"][at(vectors, 5e-6)] = 1.3
    assert startup_post.judge(vectors, devices(tmp_path), T_STOP)[1] == "fail"


def test_early_stop_before_release_is_incomplete(tmp_path):
    vectors = start(t_end=1.5e-6, release=2e-6, points=151)
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["release_us"] is None
    assert outcome == "incomplete"


def test_no_release_in_a_whole_run_fails(tmp_path):
    vectors = start(release=20e-6)
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["release_us"] is None
    assert outcome == "fail"


def test_too_few_cycles_after_release(tmp_path):
    vectors = start(release=7e-6)
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["cycles_after_release"] == pytest.approx(3e-6 * 6.78e6)
    assert outcome == "incomplete"


def test_reset_again_after_release_fails(tmp_path):
    vectors = start()
    vectors["xdut.rstn_h"][at(vectors, 6e-6):at(vectors, 6.5e-6)] = 0.2
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP)
    assert figures["reset_drops"] == 1
    assert outcome == "fail"


@pytest.mark.parametrize("text, value", [("10u", 1e-5), ("1.000000e-05", 1e-5), ("2meg", 2e6), ("5ms", 5e-3),
                                         ("0.5n", 5e-10)])
def test_spice_numbers(text, value):
    assert startup_post.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(startup_post.JudgeError):
        startup_post.spice_number("u10")


def test_main_prints_figures(tmp_path, capsys):
    raw = tmp_path / "run.raw"
    write_raw(raw, start())
    assert startup_post.main(["--deck", str(deck(tmp_path)), "--raw", str(raw)]) == 0
    out = capsys.readouterr().out
    assert "release_us = 2.0000" in out
    assert "vo1_max = 1.2000" in out
    assert "stress_v = 1.9000" in out
    assert "stress_before_release_v = 1.9000" in out
    assert out.strip().endswith("verdict = pass")


def test_main_fails_on_bad_input(tmp_path, capsys):
    raw = tmp_path / "run.raw"
    vectors = start()
    write_raw(raw, vectors)
    assert startup_post.main(["--deck", str(deck(tmp_path)), "--raw", str(tmp_path / "none.raw")]) == 1
    assert startup_post.main(["--deck", str(tmp_path / "none.sp"), "--raw", str(raw)]) == 1
    bad = tmp_path / "bad.sp"
    bad.write_text("no tran\n.end\n")
    assert startup_post.main(["--deck", str(bad), "--raw", str(raw)]) == 1
    del vectors["xdut.rstn_h"]
    write_raw(raw, vectors)
    assert startup_post.main(["--deck", str(deck(tmp_path)), "--raw", str(raw)]) == 1
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00")
    assert startup_post.main(["--deck", str(deck(tmp_path)), "--raw", str(raw)]) == 1
    assert "verdict = error" in capsys.readouterr().out


def test_main_exit_status_on_early_stop(tmp_path, capsys):
    raw = tmp_path / "run.raw"
    write_raw(raw, start(t_end=6e-6, points=601))
    assert startup_post.main(["--deck", str(deck(tmp_path)), "--raw", str(raw)]) == 1
    assert "verdict = incomplete" in capsys.readouterr().out


def empty_start(t_end=T_STOP, release=2e-6, vo1_in=4e-6, vo2_in=5e-6, points=1001):
    """Outputs ramp from 0 V and pass the lower window edges at vo1_in and vo2_in."""
    vectors = start(t_end=t_end, release=release, points=points)
    time = vectors["time"]
    vectors["vo1"] = np.minimum(1.2, 1.14 * time / vo1_in)
    vectors["vo2"] = np.minimum(2.5, 2.375 * time / vo2_in)
    return vectors


@pytest.mark.parametrize("vo1_in, vo2_in", [(4e-6, 5e-6), (5e-6, 4e-6)])
def test_empty_reach_is_the_later_output(tmp_path, vo1_in, vo2_in):
    vectors = empty_start(vo1_in=vo1_in, vo2_in=vo2_in)
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)
    assert figures["release_us"] == pytest.approx(2.0)
    assert figures["reach_us"] == pytest.approx(5.0, abs=0.011)
    assert outcome == "pass" and reasons == []


def test_empty_outputs_inside_before_release_count_from_release(tmp_path):
    vectors = empty_start(release=6e-6)
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)
    assert figures["reach_us"] == pytest.approx(6.0, abs=0.011)
    assert outcome == "pass"


def test_empty_window_edges(tmp_path):
    vectors = empty_start()
    vectors["vo1"] = np.minimum(vectors["vo1"], 1.139)
    assert startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)[1] == "fail"
    vectors["vo1"] = np.minimum(empty_start()["vo1"], 1.14)
    vectors["vo2"] = np.minimum(vectors["vo2"], 2.375)
    assert startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)[1] == "pass"


@pytest.mark.parametrize("output, level", [("vo1", 1.27), ("vo2", 2.64)])
def test_empty_output_above_its_window_is_not_reached(tmp_path, output, level):
    vectors = empty_start()
    vectors[output] = np.full(len(vectors["time"]), level)
    figures, outcome, reasons = startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)
    assert figures["reach_us"] is None
    assert outcome == "fail"
    assert any("not inside their windows" in reason for reason in reasons)


def test_empty_outputs_apart_in_time_are_not_reached(tmp_path):
    vectors = empty_start()
    time = vectors["time"]
    vectors["vo1"] = np.where(time < 6e-6, 1.2, 1.0)
    vectors["vo2"] = np.where(time < 6e-6, 2.2, 2.5)
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)
    assert figures["reach_us"] is None
    assert outcome == "fail"


def test_empty_without_release_fails(tmp_path):
    vectors = empty_start(release=20e-6)
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)
    assert figures["release_us"] is None
    assert outcome == "fail"


def test_empty_early_stop_before_reach_is_incomplete(tmp_path):
    vectors = empty_start(t_end=4.5e-6, points=451)
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)
    assert figures["reach_us"] is None
    assert outcome == "incomplete"


def test_empty_stress_still_fails(tmp_path):
    vectors = empty_start()
    vectors["vdd"][at(vectors, 1e-6)] = 4.0
    assert startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)[1] == "fail"


def test_empty_ignores_peaks_after_reach(tmp_path):
    vectors = empty_start()
    vectors["vo1"][at(vectors, 8e-6)] = 1.3
    figures, outcome, _ = startup_post.judge(vectors, devices(tmp_path), T_STOP, empty=True)
    assert figures["vo1_max"] == pytest.approx(1.3)
    assert outcome == "pass"


def test_main_empty_prints_reach(tmp_path, capsys):
    raw = tmp_path / "run.raw"
    write_raw(raw, empty_start())
    assert startup_post.main(["--empty", "--deck", str(deck(tmp_path)), "--raw", str(raw)]) == 0
    out = capsys.readouterr().out
    assert "reach_us = 5.0" in out
    assert out.strip().endswith("verdict = pass")
    write_raw(raw, empty_start(release=20e-6))
    assert startup_post.main(["--empty", "--deck", str(deck(tmp_path)), "--raw", str(raw)]) == 1
    assert "reach_us" not in capsys.readouterr().out

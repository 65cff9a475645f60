import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import runtime  # noqa: E402

STOPPED = """error_pct = 7.69533
doAnalyses: TRAN:  Timestep too small; time = 1.73958e-06, timestep = 6.25e-22: trouble with node "tx1"
"""


def row(**changes):
    base = dict(bench="pce", corner="tt", cpu_s=600.0, wall_s=660.0, status=0, stop=None,
                figures={"pce_pct": "41.2", "error_pct": "4.1"})
    base.update(changes)
    return base


def test_figures_and_stop_time():
    figures, stop = runtime.parse_log(STOPPED)
    assert figures == {"error_pct": "7.69533"}
    assert stop == 1.73958e-06


def test_finished_run_has_no_stop():
    figures, stop = runtime.parse_log("stress_v = 3.1400\nerror_pct = 4.5\n")
    assert stop is None
    assert figures["stress_v"] == "3.1400"


def test_table_reports_minutes_and_a_stop():
    text = runtime.table([row(), row(bench="regulation_weak", stop=2.8e-6, cpu_s=120.0)], "abc1234")
    assert "commit abc1234" in text
    assert "     - 10.0\n     - 11.0\n     - pce_pct 41.2, error_pct 4.1" in text
    assert "     - 2.0\n" in text
    assert "stops at 2.80 us" in text


def test_failed_run_is_not_a_figure():
    text = runtime.table([row(status=1, figures={})], "abc1234")
    assert "exit 1" in text


def write_run(folder, log, started, ended):
    run = folder / "spec" / "pce" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("pce\n.end\n")
    (run / "run.log").write_text(log)
    (run / "run.raw").write_text("Title: pce\n")
    os.utime(run / "run.sp", (started, started))
    os.utime(run / "run.log", (ended, ended))


def test_run_folder_gives_wall_time_and_stop(tmp_path):
    write_run(tmp_path, STOPPED, 1000.0, 1750.0)
    row = runtime.from_run(str(tmp_path), "pce", "tt")
    assert row["wall_s"] == 750.0
    assert row["stop"] == 1.73958e-06
    assert row["cpu_s"] is None
    assert "     - -\n     - 12.5\n     - stops at 1.74 us" in runtime.table([row], "abc1234", source="run")


def test_missing_run_fails(tmp_path):
    try:
        runtime.from_run(str(tmp_path), "pce", "tt")
    except runtime.RunError as error:
        assert "pce at tt" in str(error)
    else:
        raise AssertionError("a missing run must fail")


def test_run_stopped_by_its_limit():
    text = runtime.table([row(figures={}, wall_s=4500.0)], "abc1234", source="run", limit_minutes=75)
    assert "stopped at its 75-minute limit" in text
    assert "stopped at its" not in runtime.table([row(figures={}, wall_s=600.0)], "abc1234", limit_minutes=75)


def test_run_stopped_from_outside_has_no_end(tmp_path):
    write_run(tmp_path, "", 1000.0, 1001.0)
    os.unlink(tmp_path / "spec" / "pce" / "tt" / "run.raw")
    row = runtime.from_run(str(tmp_path), "pce", "tt")
    assert row["wall_s"] is None
    assert "stopped at its 30-minute limit" in runtime.table([row], "abc1234", source="run", limit_minutes=30)

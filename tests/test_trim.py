import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import trim  # noqa: E402
import trim_bench  # noqa: E402


def linear(untrimmed, step=trim.STEP_MV):
    return {code: untrimmed + (code - trim.UNTRIMMED) * step for code in trim.CODES}


class Chip:
    """Synthetic chip: each threshold is a line in the code, measured exactly."""

    def __init__(self, lines):
        self.lines = lines
        self.calls = []

    def __call__(self, codes):
        self.calls.append(dict(codes))
        return {name: self.lines[name][code] for name, code in codes.items()}


def test_known_answer():
    # untrimmed values 8, 3, 6.5 and 2 mV from target
    chip = Chip({"n_on": linear(-48.0), "n_off": linear(-2.0), "p_on": linear(46.5), "p_off": linear(3.0)})
    codes, table = trim.search(chip)
    assert codes == {"n_on": 9, "n_off": 6, "p_on": 6, "p_off": 7}
    assert table["n_on"][9] == pytest.approx(-39.0)
    assert len(chip.calls) <= 5


def test_search_reaches_the_ends():
    chip = Chip({"n_on": linear(-75.0), "n_off": linear(25.0), "p_on": linear(40.0), "p_off": linear(5.0)})
    codes, _ = trim.search(chip)
    assert codes == {"n_on": 15, "n_off": 0, "p_on": 7, "p_off": 7}


def test_uneven_steps_pick_the_measured_best():
    # the step shrinks above code 7, so the straight line misses by one code
    line = {code: -52.0 + code * 4.5 if code <= 7 else -20.5 + (code - 7) * 3.0 for code in trim.CODES}
    chip = Chip({"n_on": line, "n_off": linear(-5.0), "p_on": linear(40.0), "p_off": linear(5.0)})
    codes, table = trim.search(chip)
    best = min(trim.CODES, key=lambda code: abs(line[code] + 40.0))
    assert codes["n_on"] == best
    assert abs(table["n_on"][codes["n_on"]] + 40.0) <= 1.5


def test_step_off_by_factor_two_is_refused():
    with pytest.raises(trim.TrimError):
        trim.predict_code(linear(-40.0, step=9.0), -40.0)
    with pytest.raises(trim.TrimError):
        trim.predict_code(linear(-40.0, step=2.25), -40.0)


def test_swapped_sign_is_refused():
    with pytest.raises(trim.TrimError):
        trim.predict_code(linear(-40.0, step=-4.5), -30.0)


def test_predict_uses_the_step():
    # 9 mV above target at code 7 is two codes down, not one or four
    assert trim.predict_code({0: -31.5 + 9.0, 7: 9.0, 15: 36.0 + 9.0}, 0.0) == 5


def test_best_code_in_both_orders():
    assert trim.best_code({3: -41.0, 4: -38.5}, -40.0) == 3
    assert trim.best_code({4: -38.5, 3: -41.0}, -40.0) == 3
    assert trim.best_code({3: -38.5, 4: -41.0}, -40.0) == 4
    assert trim.best_code({4: -41.0, 3: -38.5}, -40.0) == 4


def test_best_code_tie_goes_to_untrimmed():
    assert trim.best_code({6: -42.0, 7: -38.0}, -40.0) == 7
    assert trim.best_code({7: -38.0, 8: -42.0}, -40.0) == 7


def test_reach():
    assert trim.reach(linear(-40.0)) == pytest.approx(31.5)
    lopsided = linear(-40.0)
    lopsided[0] = -69.0
    assert trim.reach(lopsided) == pytest.approx(29.0)
    with pytest.raises(trim.TrimError):
        trim.reach({7: -40.0, 15: -4.0})


def test_parse_figures():
    text = "noise\nn_on = -0.0401\nn_off = -5.2e-3\nother = 3\n"
    assert trim.parse_figures(text, ["n_on", "n_off"]) == {"n_on": -0.0401, "n_off": -0.0052}


@pytest.mark.parametrize("text", [
    "n_on = -0.04\n",
    "n_on = -0.04\nn_off = \n",
    "n_on = -0.04\nn_off = abc\n",
    "n_on = -0.04\nn_off = nan\n",
    "n_on = -0.04\nn_off = -0.005\nn_off = -0.006\n",
    "",
])
def test_parse_figures_refuses_missing_or_garbled(text):
    with pytest.raises(trim.TrimError):
        trim.parse_figures(text, ["n_on", "n_off"])


def test_search_refuses_a_lost_measurement():
    def measure(codes):
        return {"n_on": -40.0, "n_off": -5.0, "p_on": 40.0}

    with pytest.raises(trim.TrimError):
        trim.search(measure)


def test_codes_outside_range_are_refused():
    with pytest.raises(trim.TrimError):
        trim.best_code({16: -40.0}, -40.0)
    with pytest.raises(trim.TrimError):
        trim.tie_lines({"n_on": -1})


def test_ties_round_trip(tmp_path):
    codes = {"n_on": 9, "n_off": 6, "p_on": 0, "p_off": 15}
    path = tmp_path / "ties.spice"
    trim.write_ties(path, codes)
    text = path.read_text()
    assert "vtie_trim_n_on3 TRIM_N_ON3 VDDA 0" in text
    assert "vtie_trim_n_on2 TRIM_N_ON2 VSS 0" in text
    assert "vtie_trim_p_on0 TRIM_P_ON0 VSS 0" in text
    assert trim.read_ties(path) == codes


def test_ties_garbled_are_refused(tmp_path):
    path = tmp_path / "ties.spice"
    trim.write_ties(path, {"n_on": 9, "n_off": 6, "p_on": 0, "p_off": 15})
    path.write_text(path.read_text().replace("= 9 (1001)", "= 9 (1011)"))
    with pytest.raises(trim.TrimError):
        trim.read_ties(path)
    path.write_text("* TRIM_N_ON = 9 (1001)\n")
    with pytest.raises(trim.TrimError):
        trim.read_ties(path)


CLEAN_LOG = "n_on = -0.0401\nn_off = -0.0052\np_on = 0.0398\np_off = 0.0049\n"


def test_bench_log_in_millivolts():
    values = trim_bench.read_log(CLEAN_LOG, 0, "trim_01.sp")
    assert values == pytest.approx({"n_on": -40.1, "n_off": -5.2, "p_on": 39.8, "p_off": 4.9})


@pytest.mark.parametrize("log, returncode", [
    (CLEAN_LOG, 1),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.43997e-08, timestep = 5e-21: trouble with node \"vlp\"\n"
     "tran simulation(s) aborted\n" + CLEAN_LOG, 0),
    ("n_on = -0.0401\nn_off = \np_on = 0.0398\np_off = \ntran simulation(s) aborted\n", 1),
])
def test_bench_solver_stop_is_a_failure(log, returncode):
    with pytest.raises(trim_bench.SimulationFailed):
        trim_bench.read_log(log, returncode, "trim_02.sp")


@pytest.mark.parametrize("log", [
    "n_on = -0.0401\nn_off = \np_on = 0.0398\np_off = 0.0049\n",
    "n_on = -0.0401\nn_off = -0.0052\np_on = 0.0398\n",
    "n_on = -0.0401\nn_off = abc\np_on = 0.0398\np_off = 0.0049\n",
])
def test_bench_missing_threshold_is_outside_the_window(log):
    with pytest.raises(trim_bench.OutsideWindow):
        trim_bench.read_log(log, 0, "trim_02.sp")


class ScriptedBench(trim_bench.Bench):
    """Bench whose runs raise or return in a fixed order."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.windows = []

    def run(self, codes, temp, vdd, window):
        self.windows.append(window)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


def test_bench_retries_a_miss_over_the_whole_range():
    codes = {name: trim.UNTRIMMED for name in trim.TARGETS_MV}
    found = {"n_on": -40.0, "n_off": -5.0, "p_on": 40.0, "p_off": 5.0}
    bench = ScriptedBench([trim_bench.OutsideWindow("n_off missing"), found])
    assert bench.measure(codes) == found
    assert bench.windows[1] == trim_bench.windows(codes, None)


def test_bench_never_repeats_a_failed_simulation():
    codes = {name: trim.UNTRIMMED for name in trim.TARGETS_MV}
    found = {"n_on": -40.0, "n_off": -5.0, "p_on": 40.0, "p_off": 5.0}
    bench = ScriptedBench([trim_bench.SimulationFailed("timestep too small"), found])
    with pytest.raises(trim_bench.SimulationFailed):
        bench.measure(codes)
    assert len(bench.windows) == 1


# output comparator trim

def comparator_line(untrimmed, step):
    return {value: untrimmed + value * step for value in range(-15, 16)}


class Comparators:
    def __init__(self, lines):
        self.lines = lines
        self.calls = 0

    def __call__(self, values):
        self.calls += 1
        return {name: self.lines[name][value] for name, value in values.items()}


def test_comparator_known_answer():
    # -1.75 mV at VO1 and +4.3 mV at VO2 untrimmed
    chip = Comparators({"vo1": comparator_line(-1.75, 0.52), "vo2": comparator_line(4.3, 1.09)})
    values, table = trim.comparator_search(chip)
    assert values == {"vo1": 3, "vo2": -4}
    assert table["vo1"][3] == pytest.approx(-0.19)
    assert chip.calls <= 5


def test_comparator_search_reaches_the_ends():
    chip = Comparators({"vo1": comparator_line(-12.0, 0.52), "vo2": comparator_line(25.0, 1.09)})
    values, _ = trim.comparator_search(chip)
    assert values == {"vo1": 15, "vo2": -15}


def test_comparator_step_off_by_factor_two_or_sign_is_refused():
    for step in (1.04, 0.26, -0.52):
        with pytest.raises(trim.TrimError):
            trim.predict_value(comparator_line(0.0, step), 0.0, 0.52)


def test_comparator_bits():
    assert trim.comparator_bits(0) == [0, 0, 0, 0, 0]
    assert trim.comparator_bits(5) == [1, 0, 1, 0, 1]
    assert trim.comparator_bits(-5) == [0, 0, 1, 0, 1]
    assert trim.comparator_bits(-15) == [0, 1, 1, 1, 1]
    for value in (16, -16, 1.0):
        with pytest.raises(trim.TrimError):
            trim.comparator_bits(value)


def test_comparator_ties():
    lines = trim.comparator_tie_lines({"vo1": 3, "vo2": -4})
    assert "* TRIM_FULL1 = +3 (10011)" in lines
    assert "vtie_trim_full14 TRIM_FULL14 VDDA 0" in lines
    assert "vtie_trim_full24 TRIM_FULL24 VSS 0" in lines
    assert "vtie_trim_full22 TRIM_FULL22 VDDA 0" in lines


def test_best_value_in_both_orders():
    assert trim.best_value({2: -0.3, 3: 0.2}, 0.0) == 3
    assert trim.best_value({3: 0.2, 2: -0.3}, 0.0) == 3
    assert trim.best_value({2: 0.2, 3: -0.3}, 0.0) == 2
    assert trim.best_value({3: -0.3, 2: 0.2}, 0.0) == 2


def test_worst_keeps_sign_in_both_orders():
    assert trim.worst([0.5, -2.5, 1.0]) == -2.5
    assert trim.worst([1.0, -2.5, 0.5]) == -2.5
    assert trim.worst([-0.5, 2.5]) == 2.5
    assert trim.worst([2.5, -0.5]) == 2.5
    with pytest.raises(trim.TrimError):
        trim.worst([])
    with pytest.raises(trim.TrimError):
        trim.worst([1.0, float("nan")])


def test_comparator_search_refuses_a_lost_measurement():
    with pytest.raises(trim.TrimError):
        trim.comparator_search(lambda values: {"vo1": 0.0})


def test_comparator_level_lost_after_a_later_sweep_is_refused():
    # ngspice prints an empty value when a measure vector is gone
    with pytest.raises(trim.TrimError):
        trim.parse_figures("vo1 = \nvo2 = -2.1\n", ["vo1", "vo2"])

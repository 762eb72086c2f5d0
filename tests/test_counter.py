"""Known-answer test of the div_clk edge counter and its Gray crossing."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "counter_tb.sv"
SOURCES = ["kuslo_edge_counter.sv", "kuslo_gray_counter.sv", "kuslo_sync.sv", "kuslo_reset_sync.sv"]

REFERENCE_NS = 8.0
FIRST_EDGE_NS = 4.0
LATENCY_CYCLES = 3
FIRST_START = 20
GAP = 12
MARGIN_NS = 0.05

# div_clk periods in fs, for VCO frequencies divided by 32
FAST = 2 * round(16e6 / 4.01)
SLOW = 2 * round(16e6 / 3.99)
FAR_FAST = 2 * round(16e6 / 4.2)
FAR_SLOW = 2 * round(16e6 / 3.8)
PAIRS = [(FAST, SLOW), (SLOW, FAST), (FAR_FAST, FAR_SLOW), (FAR_SLOW, FAR_FAST), (FAR_FAST, FAST), (FAST, FAR_FAST),
         (SLOW, FAR_SLOW)]
PHASES = [1_200_000, 3_300_000, 4_900_000, 5_650_000, 6_350_000]
GHZ = {FAST: "4.01", SLOW: "3.99", FAR_FAST: "4.2", FAR_SLOW: "3.8"}


class CounterRunError(RuntimeError):
    pass


def reference_edge(n):
    """Time in ns of the n-th rising reference edge, counted from 1."""
    return FIRST_EDGE_NS + REFERENCE_NS * (n - 1)


def plan(window):
    second_start = FIRST_START + window + GAP
    windows = []
    for start in (FIRST_START, second_start):
        # the counter takes start at edge start + 1 and samples three edges earlier
        opening = reference_edge(start + 1 - LATENCY_CYCLES)
        windows.append((opening, opening + window * REFERENCE_NS))
    switch = (windows[0][1] + windows[1][0]) / 2
    return {"second_start": second_start, "last_cycle": second_start + window + 8,
            "windows": windows, "switch": switch}


def div_edges(first_period, second_period, phase, switch, end_ns):
    """Rising and falling div_clk edges in ns, built as the testbench builds them."""
    rises, falls = [], []
    rise = phase
    while rise / 1e6 < end_ns:
        period = first_period if rise / 1e6 < switch else second_period
        rises.append(rise / 1e6)
        falls.append((rise + period // 2) / 1e6)
        rise += period
    return rises, falls


def expected_counts(edges, windows, margin=True):
    """Edges inside each window (opening, closing], none of them close to a sampling edge."""
    counts = []
    for opening, closing in windows:
        for boundary in (opening, closing):
            nearest = min(abs(t - boundary) for t in edges)
            assert not margin or nearest > MARGIN_NS, f"an edge lies {nearest * 1e3:.1f} ps from a sampling edge"
        counts.append(sum(opening < t <= closing for t in edges))
    return counts


def expected_pair(edges, windows):
    """Edges from the first window's opening to the second one's close, minus the reference cycles between."""
    opening, closing = windows[0][0], windows[1][1]
    return sum(opening < t <= closing for t in edges) - round((closing - opening) / REFERENCE_NS)


def read_results(log, windows=2):
    """Count and pair error of each window."""
    found = re.findall(r"^counter_tb: count (\d+) pair (-?\d+)\s*$", log, re.MULTILINE)
    if not re.search(r"^counter_tb: finished\s*$", log, re.MULTILINE):
        raise CounterRunError("the testbench did not finish")
    if len(found) != windows:
        raise CounterRunError(f"the testbench printed {len(found)} counts, not {windows}")
    return [(int(count), int(pair)) for count, pair in found]


def read_counts(log, windows=2):
    return [count for count, _ in read_results(log, windows)]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is missing"
    folder = tmp_path_factory.mktemp("counter")
    output = folder / "counter_tb.vvp"
    sources = [str(ROOT / "rtl" / name) for name in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "counter_tb", "-o", str(output), str(TESTBENCH), *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return output


def simulate(image, window, first_period, second_period, phase):
    steps = plan(window)
    arguments = [f"+first_period={first_period}", f"+second_period={second_period}", f"+phase={phase}",
                 f"+switch_time={steps['switch']}", f"+first_start={FIRST_START}",
                 f"+second_start={steps['second_start']}", f"+last_cycle={steps['last_cycle']}",
                 f"+long={int(window == 320)}"]
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    if run.returncode != 0:
        raise CounterRunError(f"vvp exited with {run.returncode}: {run.stdout}{run.stderr}")
    return read_results(run.stdout)


CASES = [(window, first, second, phase)
         for window in (128, 320)
         for first, second in PAIRS
         for phase in PHASES]


def case_name(case):
    window, first, second, phase = case
    return f"{window}_{GHZ[first]}_then_{GHZ[second]}_ghz_{phase // 1000}ps"


def expected(case):
    window, first, second, phase = case
    steps = plan(window)
    rises, falls = div_edges(first, second, phase, steps["switch"], steps["windows"][1][1] + 20)
    return expected_counts(rises, steps["windows"]), expected_counts(falls, steps["windows"], margin=False)


def expected_pair_error(case):
    window, first, second, phase = case
    steps = plan(window)
    rises, _ = div_edges(first, second, phase, steps["switch"], steps["windows"][1][1] + 20)
    return expected_pair(rises, steps["windows"])


@pytest.mark.parametrize("case", CASES, ids=case_name)
def test_counts_match_known_answer(image, case):
    results = simulate(image, *case)
    assert [count for count, _ in results] == expected(case)[0]
    assert results[1][1] == expected_pair_error(case)


# the known answers themselves
def test_periods_are_exact_in_fs():
    assert FAST == 7_980_050 and SLOW == 8_020_050
    assert all(period % 2 == 0 for period in GHZ)


def test_known_answers_bracket_the_targets():
    for case in CASES:
        window, first, second, _ = case
        counts, _ = expected(case)
        for period, count in zip((first, second), counts):
            exact = window * REFERENCE_NS * 1e6 / period
            assert abs(count - exact) < 1
        if first < second:
            assert counts[0] >= counts[1]
        else:
            assert counts[0] <= counts[1]


def test_known_answers_at_one_phase():
    assert expected((128, FAST, SLOW, 1_200_000))[0] == [128, 128]
    assert expected((128, SLOW, FAST, 1_200_000))[0] == [127, 129]
    assert expected((320, FAST, SLOW, 4_900_000))[0] == [321, 319]
    assert expected((320, FAR_SLOW, FAR_FAST, 5_650_000))[0] == [304, 336]


# The pair error is the span's 652 reference cycles times (f_mean / 4 GHz - 1), give or take a count.
def test_pair_known_answers_in_both_orders():
    assert expected_pair_error((320, FAR_FAST, FAST, 1_200_000)) == 17
    assert expected_pair_error((320, FAST, FAR_FAST, 1_200_000)) == 17
    assert expected_pair_error((320, SLOW, FAR_SLOW, 1_200_000)) == -17
    assert expected_pair_error((320, FAST, SLOW, 1_200_000)) == 0
    assert expected_pair_error((320, FAR_FAST, FAR_SLOW, 3_300_000)) == 1


def test_cases_tell_rising_from_falling_edges():
    differing = [case for case in CASES if expected(case)[0] != expected(case)[1]]
    assert differing, "no case would catch a counter of falling edges"


def test_cases_tell_phases_apart():
    for window in (128, 320):
        counts = {tuple(expected(case)[0]) for case in CASES if case[0] == window and set(case[1:3]) == {FAST, SLOW}}
        assert len(counts) == 3


# runs that must fail
def test_silent_run_fails():
    with pytest.raises(CounterRunError, match="did not finish"):
        read_counts("")


def test_missing_count_fails():
    with pytest.raises(CounterRunError, match="printed 1 counts"):
        read_counts("counter_tb: count 128 pair 0\ncounter_tb: finished\n")


def test_garbled_count_fails():
    with pytest.raises(CounterRunError, match="printed 1 counts"):
        read_counts("counter_tb: count 12x pair 0\ncounter_tb: count 127 pair -1\ncounter_tb: finished\n")


def test_run_without_arguments_fails(image):
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode != 0 or "counter_tb: count" not in run.stdout
    with pytest.raises(CounterRunError):
        read_counts(run.stdout)

"""Dead-time post script."""

import os

import pytest

import post_runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_post(case):
    """Run the post script on one case folder and return (status, figures, stderr)."""
    print(f"running deadtime_post.py on {case}")
    return post_runner.run_post("deadtime_post.py", os.path.join(CASES, case))


def test_known_dead_times():
    status, figures, stderr = run_post("deadtime_known")
    assert status == 0, stderr
    assert figures["dead12_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["dead21_ns"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("case", ["deadtime_unequal_a", "deadtime_unequal_b"])
def test_worst_edge_in_both_orders(case):
    status, figures, stderr = run_post(case)
    assert status == 0, stderr
    assert figures["dead12_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["dead21_ns"] == pytest.approx(5.0, abs=0.01)


def test_swapped_edge_never_passes():
    # P1 rises 2 ns before P2 falls on the second 2-to-1 edge
    status, figures, _ = run_post("deadtime_swapped")
    assert status != 0 or figures["dead21_ns"] == pytest.approx(-2.0, abs=0.01)
    assert status != 0 or figures["dead21_ns"] < 3


@pytest.mark.parametrize("case, message", [
    ("deadtime_stuck", "no crossing of v(p1b)"),
    ("deadtime_one_edge", "expected 2"),
    ("deadtime_garbled", "not finite"),
    ("deadtime_absent", "no such file"),
])
def test_bad_input_fails(case, message):
    status, figures, stderr = run_post(case)
    print(stderr)
    assert status != 0
    assert not figures
    assert message in stderr

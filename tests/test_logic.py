"""Raven-Gauge logic testbench in Icarus"""
import pathlib
import re

import pytest

from rgauge import logic

BUILD = pathlib.Path(__file__).resolve().parent.parent / "build/logic"


@pytest.fixture(scope="module")
def log():
    try:
        text = logic.run_testbench(BUILD)
    except logic.TestbenchError as error:
        pytest.fail(str(error))
    print(text)
    return text


def test_testbench_passes(log):
    tally = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    assert len(tally) == 1, "no single 'N passed, N failed' line in the testbench output"
    passed, failed = map(int, tally[0])
    misses = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert failed == 0 and not misses, "\n".join(misses)
    assert passed == log.count("\nPASS ") + log.startswith("PASS "), "tally does not match the PASS lines"
    assert passed > 0


def test_reset_count_adds_both_moments():
    text = "PASS a\nreset: 2 unknown output bits in reset\nreset: 3 unknown output bits after release\n"
    assert logic.reset_unknowns(text) == 5


def test_reset_count_takes_either_order():
    text = "reset: 0 unknown output bits after release\nreset: 7 unknown output bits in reset\n"
    assert logic.reset_unknowns(text) == 7


def test_missing_reset_count_fails():
    with pytest.raises(ValueError):
        logic.reset_unknowns("reset: 0 unknown output bits in reset\n")


def test_garbled_reset_count_fails():
    with pytest.raises(ValueError):
        logic.reset_unknowns("reset: x unknown output bits in reset\nreset: 0 unknown output bits after release\n")


def test_repeated_reset_count_fails():
    text = "reset: 0 unknown output bits in reset\n" * 2 + "reset: 0 unknown output bits after release\n"
    with pytest.raises(ValueError):
        logic.reset_unknowns(text)

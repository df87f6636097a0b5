"""Measurement code against signals with known answers"""
import numpy as np
import pytest

from rgauge import measure

TCLK = 125e-9
STEP = 0.95e-3


def staircase(step=STEP, start=0.35, cycles=200, points=20):
    """Ideal ramp staircase: one step at the middle of each cycle."""
    time = np.arange(cycles * points) * TCLK / points
    count = np.floor(time / TCLK + 0.5)
    return time, start + step * count


def test_crossing_of_known_ramp():
    time, ramp = staircase()
    level = 0.35 + 100.5 * STEP
    rises = measure.crossings(time, ramp, level, "rise")
    assert len(rises) == 1
    assert rises[0] == pytest.approx(100.5 * TCLK, abs=TCLK / 20)


def test_doubled_step_moves_the_crossing():
    time, ramp = staircase(step=2 * STEP)
    level = 0.35 + 100.5 * STEP
    rises = measure.crossings(time, ramp, level, "rise")
    assert rises[0] == pytest.approx(50.5 * TCLK, abs=TCLK / 20)
    assert abs(rises[0] - 100.5 * TCLK) > 40 * TCLK


def test_swapped_edge_finds_no_crossing():
    time, ramp = staircase()
    level = 0.35 + 100.5 * STEP
    assert len(measure.crossings(time, ramp, level, "fall")) == 0
    assert len(measure.crossings(time, -ramp, -level, "fall")) == 1


def test_steps_of_staircase():
    time, ramp = staircase()
    instants = (np.arange(10, 20) + 0.25) * TCLK
    assert measure.steps(time, ramp, instants) == pytest.approx(np.full(9, STEP), rel=1e-9)
    time, doubled = staircase(step=2 * STEP)
    assert measure.steps(time, doubled, instants)[0] == pytest.approx(2 * STEP)


def test_held_values_after_edges():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time < 5e-6, 0.445, 1.599)
    assert measure.held_values(time, signal, [1e-6, 6e-6], 1e-6) == pytest.approx([0.445, 1.599])


def test_value_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, 2e-6)


def test_ratio_cx_plan_figures():
    # held values of the plan's budget: Z 0.445 V, R 1.599 V, X for 6.0 pF
    zero, ref = 0.445, 1.599
    sense = zero + (ref - zero) * (6.0 - 5.5) / 1.5
    assert measure.ratio_cx(zero, ref, sense, 1.5e-12, 5.5e-12) == pytest.approx(6.0e-12)
    # swapped reference and zero phases miss by 0.5 pF
    assert measure.ratio_cx(ref, zero, sense, 1.5e-12, 5.5e-12) == pytest.approx(6.5e-12)


def test_ratio_cx_equal_phases_fails():
    with pytest.raises(measure.MeasureError):
        measure.ratio_cx(0.5, 0.5, 0.7, 1.5e-12, 5.5e-12)


@pytest.mark.parametrize("values", [[3.0, -7.0], [-7.0, 3.0]])
def test_worst_picks_largest_magnitude_in_either_order(values):
    assert measure.worst(values) == -7.0


@pytest.mark.parametrize("values", [[55.2, 71.0], [71.0, 55.2]])
def test_worst_unequal_positive_in_either_order(values):
    assert measure.worst(values) == 71.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_parse_figures_keeps_last_value():
    text = "cr_pf = 1.5\nnoise line\ncr_pf = 1.6 extra\nbad name = 3\n"
    assert measure.parse_figures(text) == {"cr_pf": 1.6}

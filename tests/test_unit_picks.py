"""Worst picks in the block decks"""
import re

import numpy as np
import pytest

from rgauge import measure
from test_bench_picks import deck_lines, run_control

STRESS_DECKS = ["unit/decision_path.sp", "unit/lshv_loads.sp"]
STRESS_FIGURES = ["vgs_max", "vgd_max", "vds_max"]
TERM = re.compile(r"abs\((0|v\([\w.]+\))-(0|v\([\w.]+\))\)")
THRESHOLDS = [1.9e-3, -2.7e-3, 0.6e-3]
RESIDUALS = [-0.6e-3, -0.1e-3, 0.4e-3, 1.3e-3]
STEPS = [12e-3, 15e-3, 19e-3, 24e-3]
MOVES = [2e-3, 3e-3, 5e-3, 8e-3]


def node(operand):
    return operand[2:-1] if operand.startswith("v(") else None


def stress_terms(deck):
    # Read each line of the chains as a figure and the two nodes of its term.
    lines = deck_lines(deck, "let vgs_max = 0", "print vgs_max vgd_max vds_max")
    terms = {figure: [] for figure in STRESS_FIGURES}
    for line in lines[:-1]:
        if line in (f"let {figure} = 0" for figure in STRESS_FIGURES):
            continue
        figure = re.match(r"let (\w+) = ", line)
        found = TERM.findall(line)
        assert figure and figure.group(1) in terms and len(found) == 1, f"{deck}: unread line {line!r}"
        terms[figure.group(1)].append(tuple(node(operand) for operand in found[0]))
    return lines, terms


def stress_voltages(terms, target):
    # Put the target's nodes 3 V apart and every other node strictly between
    # them, so that no other term reaches 3 V; ground stays at 0 V.
    nodes = sorted({name for pair in terms for name in pair if name})
    low, high = (0.0, 3.0) if None in target else (-1.5, 1.5)
    inner = np.linspace(low, high, len(nodes) + 2)[1:-1]
    voltages = dict(zip(nodes, inner))
    first, second = target
    if first is None:
        voltages[second] = high
    elif second is None:
        voltages[first] = high
    else:
        voltages[first], voltages[second] = high, low
    return voltages


@pytest.mark.parametrize("deck", STRESS_DECKS)
@pytest.mark.parametrize("figure", STRESS_FIGURES)
@pytest.mark.parametrize("position", [0, -1], ids=["largest first", "largest last"])
def test_stress_chain_takes_the_largest_voltage(deck, figure, position, tmp_path):
    lines, terms = stress_terms(deck)
    assert len(terms[figure]) >= 2, f"{deck}: fewer than two terms for {figure}"
    all_terms = [pair for pairs in terms.values() for pair in pairs]
    voltages = stress_voltages(all_terms, terms[figure][position])

    # Swell every node to its voltage at 1 us and back to half, so that the
    # largest voltage lies inside the record, not at either end.
    circuit = "".join(f"vnode{index} {name} 0 pwl(0 {value / 2:.6f} 1u {value:.6f} 2u {value / 2:.6f})\n"
                      for index, (name, value) in enumerate(voltages.items()))

    code, output = run_control(lines, tmp_path, circuit, "tran 0.1u 2u")
    assert code == 0 and "error" not in output.lower()
    figures = measure.parse_figures(output)
    assert figures.get(figure) == pytest.approx(3.0)
    for other, pairs in terms.items():
        expected = max(abs(voltages.get(first, 0.0) - voltages.get(second, 0.0)) for first, second in pairs)
        assert figures.get(other) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("values", [THRESHOLDS, THRESHOLDS[::-1]])
def test_block_comparator_span_takes_largest_and_smallest_threshold(values, tmp_path):
    measured = [f"let vth_{level} = {value:g}" for level, value in zip(["04", "10", "22"], values)]
    pick = deck_lines("unit/comp_offset.sp", "let vmax", "end")

    code, output = run_control(measured + pick, tmp_path)
    assert code == 0 and "error" not in output.lower()
    assert measure.parse_figures(output).get("offset_span") == pytest.approx(max(values) - min(values))


@pytest.mark.parametrize("position", [0, -1])
def test_block_comparator_failed_level_prints_no_span(position, tmp_path):
    # Mark one level as failed, as the deck does with a threshold of 1 V.
    values = list(THRESHOLDS)
    values[position] = 1
    measured = [f"let vth_{level} = {value:g}" for level, value in zip(["04", "10", "22"], values)]
    pick = deck_lines("unit/comp_offset.sp", "let vmax", "end")

    code, output = run_control(measured + pick, tmp_path)
    assert "offset_span" not in measure.parse_figures(output)
    assert "offset_span = failed" in output


def ramp_decisions(residuals, steps, moves):
    # Frame the decisions inside 0.35 to 2.3 V with ones outside the window
    # whose residual, step and movement would win any pick that read them.
    vdec = [0.05, 0.30, 0.40]
    for step in steps:
        vdec.append(vdec[-1] + step)
    vdec.append(2.40)
    rdec = [9e-3, -9e-3] + list(residuals) + [9e-3, -9e-3]
    vmid = [value - 40e-3 for value in vdec]
    for index, move in enumerate(moves):
        vmid[index + 2] = vdec[index + 2] - move
    lines = [f"let cycles = {len(vdec)}"]
    for name, values in [("vdec", vdec), ("vmid", vmid), ("rdec", rdec)]:
        lines.append(f"let {name} = vector(cycles)")
        lines += [f"let {name}[{index}] = {value:.6g}" for index, value in enumerate(values)]
    return lines


@pytest.mark.parametrize("order", ["worst last", "worst first"])
def test_fast_ramp_spreads_take_the_worst_decisions(order, tmp_path):
    residuals, steps, moves = RESIDUALS, STEPS, MOVES
    if order == "worst first":
        residuals, steps, moves = residuals[::-1], steps[::-1], moves[::-1]
    pick = deck_lines("unit/ramp_fast.sp", "let count = 0", "print step_dec_mean_mv")

    code, output = run_control(ramp_decisions(residuals, steps, moves) + pick, tmp_path)
    assert code == 0 and "error" not in output.lower()
    figures = measure.parse_figures(output)
    assert figures.get("count") == len(RESIDUALS)
    assert figures.get("residual_spread_mv") == pytest.approx(1e3 * (max(RESIDUALS) - min(RESIDUALS)))
    assert figures.get("residual_min_mv") == pytest.approx(1e3 * min(RESIDUALS))
    assert figures.get("residual_max_mv") == pytest.approx(1e3 * max(RESIDUALS))
    assert figures.get("residual_mean_mv") == pytest.approx(1e3 * np.mean(RESIDUALS))
    assert figures.get("step_dec_spread_mv") == pytest.approx(1e3 * (max(STEPS) - min(STEPS)), rel=1e-4)
    assert figures.get("step_dec_mean_mv") == pytest.approx(1e3 * np.mean(STEPS), rel=1e-4)
    assert figures.get("amplify_move_worst_mv") == pytest.approx(1e3 * max(MOVES), rel=1e-4)


def test_fast_ramp_without_decisions_prints_no_spread(tmp_path):
    # Hold every decision at 0.1 V, so that none falls in the window.
    decisions = ramp_decisions(RESIDUALS, STEPS, MOVES) + ["let vdec = 0*vdec + 0.1"]
    pick = deck_lines("unit/ramp_fast.sp", "let count = 0", "print step_dec_mean_mv")

    code, output = run_control(decisions + pick, tmp_path)
    figures = measure.parse_figures(output)
    assert figures.get("count") == 0
    assert "error" in output.lower()
    assert "residual_spread_mv" not in figures and "step_dec_spread_mv" not in figures


RAIL_PICKS = {
    "ref_current_nA": ("let current_count", -35e-9, [(-1) ** index * index * 1e-9 for index in range(1, 14)], 35),
    "high_outputs_max_V": ("let high_count", 0.25, [(-1) ** index * index * 0.01 for index in range(1, 10)], 0.25),
    "low_outputs_min_V": ("let low_count", 2.9, [3.0 + index * 0.05 for index in range(4)], 2.9),
}


def rail_pick(figure):
    pick = deck_lines("unit/rail_order.sp", RAIL_PICKS[figure][0], f"print {figure}")
    names = re.findall(r"\$&(\w+)", "\n".join(pick))
    assert len(names) >= 2, f"rail_order: fewer than two values in the pick of {figure}"
    return pick, names


@pytest.mark.parametrize("figure", list(RAIL_PICKS))
@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_rail_order_takes_the_worst_value(figure, order, tmp_path):
    pick, names = rail_pick(figure)
    _, worst, others, expected = RAIL_PICKS[figure]
    assert len(others) == len(names) - 1
    values = [worst] + others if order == "worst first" else others + [worst]
    measured = [f"let {name} = {value:g}" for name, value in zip(names, values)]

    code, output = run_control(measured + pick, tmp_path)
    assert code == 0 and "error" not in output.lower()
    assert measure.parse_figures(output).get(figure.lower()) == pytest.approx(expected)


@pytest.mark.parametrize("figure", list(RAIL_PICKS))
@pytest.mark.parametrize("missing", [0, -1])
def test_rail_order_stops_on_an_unset_value(figure, missing, tmp_path):
    pick, names = rail_pick(figure)
    _, worst, others, _ = RAIL_PICKS[figure]
    values = [worst] + others
    del names[missing]
    measured = [f"let {name} = {value:g}" for name, value in zip(names, values)]

    code, output = run_control(measured + pick, tmp_path)
    assert code != 0
    assert figure.lower() not in measure.parse_figures(output)

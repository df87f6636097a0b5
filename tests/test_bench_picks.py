"""Worst picks in the bench decks"""
import pathlib
import re
import subprocess

import pytest

from rgauge import measure

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
STABILITY = ["stab_ctov.sp", "stab_gain.sp", "stab_ramp.sp"]
MARGINS = [62.5, 81.2, 85.7, 90.4, 97.3]
OFFSETS = [5.28e-3, 5.25e-3, 5.59e-3, 5.44e-3]


def deck_lines(deck, first, last):
    # Cut the deck's own lines, from the one that starts with first to the next that starts with last.
    lines = (BENCHES / deck).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(last))
    return lines[start:end + 1]


def run_control(lines, folder, circuit="vsource a 0 1\nrload a 0 1k\n", analysis="op"):
    # Run the lines as the control block of a batch deck, by default one resistor.
    deck = folder / "pick.sp"
    control = ["set num_threads=1", analysis] + lines
    deck.write_text("bench pick\n" + circuit + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    print(f"running {len(lines)} control lines in ngspice: {lines[-1].strip()}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def stability_pick(deck):
    pick = deck_lines(deck, "compose margins", "print pm_deg")
    names = re.findall(r"\$&(\w+)", pick[0])
    assert len(names) >= 2, f"{deck}: fewer than two margins in the pick"
    return pick, names


@pytest.mark.parametrize("deck", STABILITY)
@pytest.mark.parametrize("order", ["smallest first", "smallest last"])
def test_stability_deck_takes_the_smallest_margin(deck, order, tmp_path):
    pick, names = stability_pick(deck)
    values = MARGINS[:len(names)]
    if order == "smallest last":
        values = values[::-1]
    measured = [f"let {name} = {value}" for name, value in zip(names, values)]

    code, output = run_control(measured + pick, tmp_path)
    assert code == 0 and "error" not in output.lower()
    assert measure.parse_figures(output).get("pm_deg") == pytest.approx(min(MARGINS))


@pytest.mark.parametrize("deck", STABILITY)
@pytest.mark.parametrize("missing", [0, -1])
def test_stability_deck_stops_on_an_unset_margin(deck, missing, tmp_path):
    pick, names = stability_pick(deck)
    del names[missing]
    measured = [f"let {name} = {value}" for name, value in zip(names, MARGINS)]

    code, output = run_control(measured + pick, tmp_path)
    assert code != 0
    assert "pm_deg" not in measure.parse_figures(output)


def offset_pick():
    return deck_lines("comp_offset.sp", "if vec", "end")


@pytest.mark.parametrize("values", [OFFSETS, OFFSETS[::-1]])
def test_comparator_change_spans_largest_and_smallest_offset(values, tmp_path):
    measured = ["compose offsets values " + " ".join(f"{value:g}" for value in values)]

    code, output = run_control(measured + offset_pick(), tmp_path)
    assert code == 0 and "error" not in output.lower()
    assert measure.parse_figures(output).get("change_mv") == pytest.approx((max(OFFSETS) - min(OFFSETS)) * 1e3)


@pytest.mark.parametrize("position", [0, -1])
def test_comparator_search_off_window_prints_no_change(position, tmp_path):
    # Mark one level as a search that never crossed, as the deck does with an offset of 1 V.
    values = list(OFFSETS)
    values[position] = 1
    measured = ["compose offsets values " + " ".join(f"{value:g}" for value in values)]

    code, output = run_control(measured + offset_pick(), tmp_path)
    assert "change_mv" not in measure.parse_figures(output)
    assert "outside the +-64 mV search window" in output

import pytest

from goplex import crossings


def figures_for(bench, corner, value):
    figures = {name: str(value) for name in crossings.FIGURES[bench]}
    return figures


def test_table_marks_a_failing_crossing():
    results = {}
    for bench in crossings.FIGURES:
        for corner in crossings.CORNERS:
            results[bench, corner] = figures_for(bench, corner, 1.25)
    results["block_disc", "ff_hot_low"] = {"error": "ngspice: Error: trig high for a large negative input"}
    text = crossings.table(results)
    line = next(row for row in text.splitlines() if row.startswith("ff_hot_low") and "no:" in row)
    assert "trig high" in line and "fails" in line
    assert text.count("1.25") == sum(len(names) for names in crossings.FIGURES.values()) * 4 - 3


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.cell({"other": "1"}, "settle_us")

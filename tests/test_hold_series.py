import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import hold_series  # noqa: E402

DECK = "title\n.option reltol=1e-5 abstol=1e-14 vntol=1e-8\n.control\n.endc\n"


def log_text(values, total=1234, drop=None):
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "wa1x8x0             =  5.9e-06 from=  8.4e-06 to=  8.5e-06"]
    for index, (name, _) in enumerate(hold_series.FIGURES):
        if name == drop:
            continue
        lines.append(f"{name} = {values[index]}")
    if total is not None:
        lines.append(f"Total iterations = {total}")
    return "\n".join(lines) + "\n"


def write_log(folder, text):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.log")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_variant_sets_every_tolerance():
    text = hold_series.variant(DECK, 3e-5)
    assert ".option reltol=3e-05 abstol=3e-14 vntol=3e-08\n" in text
    assert hold_series.variant(DECK, 1e-4).count("reltol=0.0001 abstol=1e-13 vntol=1e-07") == 1


def test_variant_needs_exactly_one_option_line():
    with pytest.raises(hold_series.SeriesError):
        hold_series.variant("title\n.control\n.endc\n", 1e-4)
    with pytest.raises(hold_series.SeriesError):
        hold_series.variant(DECK + DECK, 1e-4)


def test_log_figures_and_count(tmp_path):
    values = [0.1 * index - 0.3 for index in range(len(hold_series.FIGURES))]
    path = write_log(str(tmp_path), log_text(values, total=86554))
    figures, total = hold_series.read_log(path)
    assert total == 86554
    assert figures["node1a_signed_hold_error_pct"] == pytest.approx(-0.3)
    assert figures["node3_residue_pct"] == pytest.approx(0.5)
    assert "wa1x8x0" not in figures


@pytest.mark.parametrize("change", [{"drop": "node2b_signed_hold_error_pct"}, {"garbled": "0.1.2"}, {"garbled": "nan"},
                                    {"total": None}])
def test_incomplete_log_fails(tmp_path, change):
    values = [0.01] * len(hold_series.FIGURES)
    text = log_text(values, drop=change.get("drop"), total=change.get("total", 1234))
    if "garbled" in change:
        text = text.replace("node1_residue_pct = 0.01", f"node1_residue_pct = {change['garbled']}")
    path = write_log(str(tmp_path), text)
    with pytest.raises(hold_series.SeriesError):
        hold_series.read_log(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(hold_series.SeriesError):
        hold_series.read_series(str(tmp_path), ["tt"])


@pytest.mark.parametrize("values", [(0.30, 0.25, 0.24), (-0.30, -0.25, -0.24), (0.20, 0.25, 0.26)])
def test_monotone_series_converges(values):
    converged, last = hold_series.judge(values, "hold")
    assert converged
    assert last == pytest.approx(values[2] - values[1])


def test_settled_noise_counts_as_no_move():
    assert hold_series.judge((0.2500, 0.2510, 0.2505), "hold")[0]


@pytest.mark.parametrize("values", [(0.30, 0.20, 0.26), (0.20, 0.30, 0.24)])
def test_oscillating_series_fails(values):
    assert not hold_series.judge(values, "hold")[0]


def test_growing_steps_at_the_solver_scatter_converge():
    # steps of 0.0014 and 0.0017 %, both about a hundredth of the limit
    assert hold_series.judge((0.1761, 0.1775, 0.1792), "hold")[0]


def test_large_last_step_fails():
    # both steps in one direction, the last 0.04 % against a fifth of the limit, 0.03 %
    assert not hold_series.judge((0.40, 0.30, 0.26), "hold")[0]
    assert hold_series.judge((0.40, 0.30, 0.26), "residue")[0]
    # the last step larger than the first is no convergence either
    assert not hold_series.judge((0.20, 0.21, 0.235), "hold")[0]


def test_table_lists_each_miss(tmp_path):
    for tag, _ in hold_series.TOLERANCES:
        for corner in ("tt", "fast_hot"):
            values = [0.1] * len(hold_series.FIGURES)
            if corner == "fast_hot" and tag == "r10u":
                values[1] = 0.2
            write_log(str(tmp_path / "spec" / hold_series.bench_name(tag) / corner), log_text(values))
    text, failures = hold_series.table(hold_series.read_series(str(tmp_path), ["tt", "fast_hot"]))
    assert failures == ["fast_hot node1b_signed_hold_error_pct"]
    assert "| fast_hot | `node1b_signed_hold_error_pct` | +0.1000 | +0.1000 | +0.2000 | +0.1000 | no |" in text
    assert "| tt | 1234 | 1234 | 1234 |" in text

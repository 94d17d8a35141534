import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import unit_trade  # noqa: E402


def synthetic_log(currents, case=1):
    lines = [f"case {case} nfet_01v8 1.5 3 2.5e-07"]
    for name, value in (("gm", 5e-6), ("id", 2.5e-7), ("vdsat", 0.08), ("cgg", 2.2e-14), ("vgs", 0.6),
                        ("trough_gm", 2e-6), ("trough_cgg", 2.1e-14), ("peak_vdsat", 0.1)):
        lines.append(f"point {case} {name} {value}")
    lines += [f"copy {case} {-value}" for value in currents]
    return "\n".join(lines)


def test_deck_has_a_reference_and_its_copies_for_every_case():
    text = unit_trade.deck_text()
    devices = [line for line in text.splitlines() if line.startswith("x")]
    # the reference, its copies, and the diodes at the trough and the peak
    assert len(devices) == len(unit_trade.cases()) * (unit_trade.COPIES + 3)
    assert f'echo "cases = {len(unit_trade.cases())}"' in text


def test_spread_of_known_currents():
    currents = [1.0, 1.02, 0.98, 1.0] * (unit_trade.COPIES // 4)
    rows = unit_trade.corner_rows([synthetic_log(currents)])
    expected = 100 * (sum((value - 1.0) ** 2 for value in currents) / (len(currents) - 1)) ** 0.5
    assert rows[0][4] == pytest.approx(expected)
    assert rows[0][5] == pytest.approx(20.0)  # gm/ID
    assert rows[0][9] == pytest.approx(2.2e-14 / 5e-6)  # C/gm
    assert rows[0][10] == pytest.approx(2.1e-14 / 2e-6)  # C/gm at the trough
    assert rows[0][11] == pytest.approx(0.1)  # saturation voltage at the peak


def test_missing_copy_and_unparsed_line_fail():
    with pytest.raises(unit_trade.TradeError):
        unit_trade.read_log(synthetic_log([1.0] * (unit_trade.COPIES - 1)))
    with pytest.raises(unit_trade.TradeError):
        unit_trade.read_log(synthetic_log([1.0] * unit_trade.COPIES) + "\ncopy 1 nan-ish")
    with pytest.raises(unit_trade.TradeError):
        unit_trade.read_log("nothing here")


def test_missing_trough_point_fails():
    text = synthetic_log([1.0] * unit_trade.COPIES)
    text = "\n".join(line for line in text.splitlines() if "trough_gm" not in line)
    with pytest.raises(unit_trade.TradeError):
        unit_trade.read_log(text)

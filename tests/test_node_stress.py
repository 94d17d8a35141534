import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import node_stress  # noqa: E402


def test_sigma_follows_the_kit_model():
    # nfet_01v8 at 0.42 by 0.15 um: 3.356 mV / sqrt(0.063) times the model's length and width factor
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / 0.063 + 0.999)
    assert node_stress.threshold_sigma(0.42, 0.15) == pytest.approx(3.356e-3 / math.sqrt(0.063) * factor)
    assert node_stress.threshold_sigma(0.42, 0.15) == pytest.approx(0.0555, abs=0.0005)
    assert node_stress.threshold_sigma(1.68, 0.15) < node_stress.threshold_sigma(0.84, 0.15)
    # nfet_01v8_lvt: 5.456 mV / sqrt(w l) with no size factor
    low_threshold = node_stress.threshold_sigma(1, 0.15, model="sky130_fd_pr__nfet_01v8_lvt")
    assert low_threshold == pytest.approx(5.456e-3 / math.sqrt(0.15))


def test_switches_leave_out_dummies_and_find_every_cell():
    found = node_stress.switches(str(ROOT / "spice"))
    names = {(cell, instance) for cell, instance, *_ in found}
    assert ("node_end.sp", "XSA") in names
    assert ("node_mid_core.sp", "XSA") in names
    assert ("node_end.sp", "XS1N") in names
    assert not any(instance.startswith("XD") for _, instance in names)


def test_committed_deck_is_current():
    assert node_stress.main(["write", "--check"]) == 0


def test_deck_puts_only_the_sequencer_on_the_low_rail():
    text = node_stress.deck_text(str(ROOT / "spice"), str(ROOT / "benches" / "node_hold.sp"))
    assert "xctrl vdd_stress vss " in text
    assert "vstress_source vdd_stress 0 {vdd - 0.073}" in text
    assert text.count("vdd_stress") == 2
    assert ".option reltol=0.0001 " in text


def test_wider_role_and_track_hold_switches_move_the_rail(tmp_path):
    spice = tmp_path / "spice"
    shutil.copytree(ROOT / "spice", spice)
    for name in ("node_end.sp", "node_mid.sp"):
        path = spice / name
        text = path.read_text()
        for device in ("XS1N", "XS1Y", "XS2N", "XS2Y", "XTA", "XTB"):
            text = "\n".join(line.replace("w=0.84 l=0.15", "w=1.68 l=0.15") if line.startswith(device + " ") else line
                             for line in text.split("\n"))
        path.write_text(text)
    # the low-threshold swap gates, 1 um wide, are then the weakest
    assert node_stress.rail_drop(str(spice)) == pytest.approx(0.043)


def test_deck_without_a_sequencer_fails(tmp_path):
    source = tmp_path / "node_hold.sp"
    source.write_text((ROOT / "benches" / "node_hold.sp").read_text().replace("xctrl vdd vss", "xsequencer vdd vss"))
    with pytest.raises(node_stress.StressError, match="sequencer"):
        node_stress.deck_text(str(ROOT / "spice"), str(source))


def test_a_switch_of_another_model_fails(tmp_path):
    spice = tmp_path / "spice"
    shutil.copytree(ROOT / "spice", spice)
    path = spice / "node_end.sp"
    text = path.read_text().replace("XTA y w1 ta vss sky130_fd_pr__nfet_01v8 ", "XTA y w1 ta vss sky130_fd_pr__nfet_g5v0d10v5 ")
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(node_stress.StressError, match="XTA"):
        node_stress.switches(str(spice))
